comp: presco_comp squaring two 1 MHz sines in quadrature, 200 fF load
* ============================================================================
* comp.sp   comparator duty, delays and supply current
* ============================================================================
* T_C1 and T_C2 are 4 uA bench stand-ins for the PBL leg.
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 10k
VP inp_s 0 SIN(0.815 0.05 1meg 0 0 0)
VN inn_s 0 SIN(0.815 0.05 1meg 0 0 -90)
RP inp_s inp 10k
RN inn_s inn 10k
IC1 vdd tc1 4u
IC2 vdd tc2 4u
XC vdd 0 en inp inn clk tc1 tc2 presco_comp
CL clk 0 200f
.save v(inp) v(inn) v(clk) v(vdd) i(VDD)
.tran 1n 12u 0 2n
.control
run
let vid = v(inp) - v(inn)
let idd = -i(VDD)
let vh = vecmax(v(vdd))/2
meas tran tr1 WHEN vid=0 RISE=1 TD=5u
meas tran tr2 WHEN vid=0 RISE=6 TD=5u
meas tran tf1 WHEN vid=0 FALL=1 TD=5u
meas tran cr1 WHEN v(clk)=vh RISE=1 TD=5u
meas tran cr2 WHEN v(clk)=vh RISE=6 TD=5u
meas tran cf1 WHEN v(clk)=vh FALL=1 TD=5u
meas tran cf2 WHEN v(clk)=vh FALL=6 TD=5u
meas tran vmax MAX v(clk) FROM=5u TO=12u
meas tran vmin MIN v(clk) FROM=5u TO=12u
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
let idd_comp_ua = 1e6*iavg
let swing_pct = 100*(vmax - vmin)/(2*vh)
print duty_pct tpd_ns tpd_rise_ns tpd_fall_ns idd_comp_ua swing_pct
.endc
.end
