ota: DC transfer of presco_ota_lin and presco_ota_nl at their in-circuit tails
* ============================================================================
* ota.sp   G, Gh, vL and offsets of the core transconductors
* ============================================================================
* The extractor, mirror and interpolator bias the two OTAs under test from
* the supply ramp, because Newton fails on the extractor loop. The input is
* then swept slowly (0.5 V in 50 us, quasi-static) about VREFF.
.include $ROOT/spice/presco_sce.spice

* supply and bias chain
.param tramp = 10u
VDD  vdd 0 PWL(0 0 {tramp} {vdd})
REN  vdd en 10k
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
.include $ROOT/benches/interp.inc

* differential input about VREFF
VD   vd 0 PWL(0 0 30u 0 32u -0.25 82u 0.25)
BP   inp 0 V = v(vreff) + v(vd) / 2
BN   inn 0 V = v(vreff) - v(vd) / 2

* lin under test on T_LINA, limiter under test on T_NL, outputs held at VREFF
XL   vdd 0 inp inn ol t_lina presco_ota_lin
XN   vdd 0 inp inn on t_nl presco_ota_nl
BOL  ol 0 V = v(vreff)
BON  on 0 V = v(vreff)

* lin B and comparator as loads of their tails
XLB  vdd 0 vreff qb qb t_linb presco_ota_lin
XCMP vdd 0 en vreff vreff clk t_c1 t_c2 presco_comp
CCLK clk 0 200f

.save v(vd) i(BOL) i(BON) v(t_lina) v(t_nl) v(vreff)
.tran 20n 82u 0 20n uic
.control
run
linearize v(vd) i(BOL) i(BON) v(t_lina) v(t_nl) v(vreff)
* sweep window: 32..82 us, 0.2 mV a point, vd = 0 at point 1250
let x = v(vd)[1600,4100]
let il = i(BOL)[1600,4100]
let inl = i(BON)[1600,4100]
let ix0 = 1250
let vreff_mv = 1e3*v(vreff)[1600]
let vtail_lin = v(t_lina)[1600]
let vtail_nl = v(t_nl)[1600]
print vreff_mv vtail_lin vtail_nl
* slopes over +-5 mV (25 points each side); slope k belongs to point k + 25
let gl = (il[50,2500] - il[0,2450])/(x[50,2500] - x[0,2450])
let g0 = gl[1225]
let g_lin_us = g0*1e6
* flatness of G over |vd| <= 100 mV, as % of G at 0
let gwin = gl[725,1725]
let g_lin_flat_pct = 100*(vecmin(gwin)/g0-1)
let g_lin_flat_max_pct = 100*(vecmax(gwin)/g0-1)
* odd cubic least squares over |vd| <= 140 mV
let xf = x[550,1950]
let yf = inl[550,1950] - inl[ix0]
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
let gh_over_g = a1/g0
let eps = gh_over_g - 2
let gh0 = (inl[1275] - inl[1225])/(x[1275] - x[1225])
let gh0_us = gh0*1e6
let off_lin_mv = 1e3*il[ix0]/g0
print g_lin_us g_lin_flat_pct g_lin_flat_max_pct gh_us vl_mv gh_over_g eps gh0_us off_lin_mv
.endc
.end
