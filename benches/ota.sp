ota: DC transfer of presco_ota_lin and presco_ota_nl at their tails
* ============================================================================
* ota.sp   G, Gh, vL and offsets of the core transconductors
* ============================================================================
* Tails are bench stand-ins (6 uA lin, 3 uA nl, 2 uA per interpolator pair) plus the
* interpolator's own currents. Gh and vL come from an odd cubic fit over |vd| <= 140 mV.
VDD vdd 0 {vdd}
VREF vref 0 0.815
VD vd 0 0
BP inp_s 0 V=v(vref)+v(vd)/2
BN inn_s 0 V=v(vref)-v(vd)/2
RP inp_s inp 10k
RN inn_s inn 10k
* temperature input of the interpolator, through 10 kOhm
BPT vptat_s 0 V={kptat}*(temper+273.15)
RPT vptat_s vptat 10k
V0 vt0_s 0 {vt0}
R0 vt0_s vt0 10k
V80 vt80_s 0 {vt80}
R80 vt80_s vt80 10k
I0 vdd ti0 2u
I80 vdd ti80 2u
XI vdd 0 vptat vt0 vt80 ti0 ti80 tla tlb tnl presco_interp
* mirror stand-ins
ILA vdd tla 6u
ILB vdd tlb 6u
INL vdd tnl 3u
* lin (tail tla) and nl (tail tnl); lin B's tail tlb (6 uA + DIB) is held at 2.1 V to read DIB
VTLB tlb 0 2.1
XL vdd 0 inp inn ol tla presco_ota_lin
XN vdd 0 inp inn on tnl presco_ota_nl
VOL ol 0 0.815
VON on 0 0.815
.save i(VOL) i(VON) i(VTLB) v(tla) v(tnl) v(vd)
.control
op
let dib_ua = i(VTLB)*1e6 - 6
let vtail_lin = v(tla)
let vtail_nl = v(tnl)
print dib_ua vtail_lin vtail_nl
dc VD -0.25 0.25 0.002
let x = v(vd)
let il = i(VOL)
let inl = i(VON)
let gl = real(deriv(il, x))
let ix0 = 125
let g_lin_us = gl[ix0]*1e6
* flatness of G over |vd| <= 100 mV, as % of G at 0
let gwin = gl[75,175]
let g_lin_flat_pct = 100*(vecmin(gwin)/gl[ix0]-1)
let g_lin_flat_max_pct = 100*(vecmax(gwin)/gl[ix0]-1)
* odd cubic least squares over |x| <= 140 mV (points 55..195)
let xf = x[55,195]
let yf = inl[55,195] - inl[ix0]
let s2 = mean(xf*xf)
let s4 = mean(xf*xf*xf*xf)
let s6 = mean(xf*xf*xf*xf*xf*xf)
let b1 = mean(xf*yf)
let b3 = mean(xf*xf*xf*yf)
let det = s2*s6 - s4*s4
let a1 = (b1*s6 - b3*s4)/det
let a3 = (s2*b3 - s4*b1)/det
let gh_us = a1*1e6
let vl_mv = 1e3*sqrt(-a1/(4*a3))
let gh_over_g = a1/gl[ix0]
let eps = gh_over_g - 2
let gh0 = real(deriv(inl, x))
let gh0_us = gh0[ix0]*1e6
let off_lin_mv = 1e3*il[ix0]/gl[ix0]
print g_lin_us g_lin_flat_pct g_lin_flat_max_pct gh_us vl_mv gh_over_g eps gh0_us off_lin_mv
.endc
.end
