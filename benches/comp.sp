comp: presco_comp squaring two 1 MHz sines in quadrature, 200 fF load
* ============================================================================
* comp.sp   comparator duty, delays and supply current
* ============================================================================
* T_C1 and T_C2 come from the mirror's PBL leg, biased by the extractor from
* the supply ramp. The sines start at 20 us, once the bias has settled.
.include $ROOT/spice/presco_sce.spice

* supply and bias chain
.param tramp = 10u
VDD  vdd 0 PWL(0 0 {tramp} {vdd})
REN  vdd en 10k
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
.include $ROOT/benches/interp.inc

* core OTAs as loads of their tails
xla  vdd 0 vreff q1 q1 t_lina presco_ota_lin
xlb  vdd 0 q1 q2 q2 t_linb presco_ota_lin
xnl  vdd 0 q1 q1 q1 t_nl presco_ota_nl

* quadrature inputs about VREFF, 50 mV each
BP   inp_s 0 V = v(vreff) + 0.05 * sin(2 * pi * 1e6 * time) * (time > 20u)
BN   inn_s 0 V = v(vreff) - 0.05 * cos(2 * pi * 1e6 * time) * (time > 20u)
RP   inp_s inp 10k
RN   inn_s inn 10k
XC   vdd 0 en inp inn clk t_c1 t_c2 presco_comp
CL   clk 0 200f

.save v(inp) v(inn) v(clk) v(vdd) i(VDD)
.tran 1n 32u 0 2n uic
.control
run
let vid = v(inp) - v(inn)
let idd = -i(VDD)
let vh = vecmax(v(vdd))/2
meas tran tr1 WHEN vid=0 RISE=1 TD=25u
meas tran tf1 WHEN vid=0 FALL=1 TD=25u
meas tran cr1 WHEN v(clk)=vh RISE=1 TD=25u
meas tran cr2 WHEN v(clk)=vh RISE=6 TD=25u
meas tran cf1 WHEN v(clk)=vh FALL=1 TD=25u
meas tran vmax MAX v(clk) FROM=25u TO=32u
meas tran vmin MIN v(clk) FROM=25u TO=32u
meas tran iavg AVG idd FROM=cr1 TO=cr2
let per = (cr2 - cr1)/5
* high time: from a rise to the next fall
let thigh = cf1 - cr1
let thigh = thigh - per*floor(thigh/per)
let duty_pct = 100*thigh/per
* delays taken modulo the period, so that each CLK edge pairs with the crossing before it
let dr = cr1 - tr1
let df = cf1 - tf1
let tpd_rise_ns = 1e9*(dr - per*floor(dr/per))
let tpd_fall_ns = 1e9*(df - per*floor(df/per))
let tpd_ns = (tpd_rise_ns + tpd_fall_ns)/2
let idd_ua = 1e6*iavg
let swing_pct = 100*(vmax - vmin)/(2*vh)
print duty_pct tpd_ns tpd_rise_ns tpd_fall_ns idd_ua swing_pct
.endc
.end
