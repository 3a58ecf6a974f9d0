PRESCO osc: the whole circuit from a 10 us supply ramp, settled clock on CLK into 200 fF
* The supply ramp from 0 V is the oscillation's only kick (uic, no .ic, no .nodeset). EN is tied
* to VDD through 10 kOhm. The record runs 85 us, so that the last 20 periods (presco.measure osc)
* start well after the 50 us that the start-up row allows from VDD = 3.0 V.
* Figures: freq_mhz duty_pct swing_pct idd_ua amp_mv v12_mv pb_ripple_mv vreff_ripple_mv istart_na
VDD vdd 0 PWL(0 0 10u {vdd})
REN vdd en 10k
.include $ROOT/benches/inputs.inc
.control
set wr_singlescale
set wr_vecnames
save vdd clk xdut.v1 xdut.v2 xdut.vreff xdut.pb VDD#branch @n.xdut.xsce.xcore.xmst.nsg13_hv_nmos[ids]
tran 2n 85u 0 10n uic
let idd = -i(VDD)
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let vreff = v(xdut.vreff)
let pb = v(xdut.pb)
let istart = @n.xdut.xsce.xcore.xmst.nsg13_hv_nmos[ids]
wrdata osc.dat vdd clk v1 v2 vreff pb idd istart
.endc
.end
