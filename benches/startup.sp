PRESCO startup: from VDD = 3.0 V to the core at 90 % of its final amplitude with CLK toggling
* VDD ramps from 0 V to {vdd} in 10 us; EN is tied to VDD through 10 kOhm; no .ic, no .nodeset.
* presco.measure startup applies the rule of design review DR1: t_start = max(0, t_ready - t3),
* t3 the first time the VDD pin reaches 2.999 V, t_ready the last entry into the settled band;
* no figure (and a printed reason) for a dead core, a CLK that is not toggling at the end, or a
* start-up current that has not let go.
VDD vdd 0 PWL(0 0 10u {vdd})
REN vdd en 10k
.include $ROOT/benches/inputs.inc
.control
set wr_singlescale
set wr_vecnames
save vdd clk xdut.v1 xdut.v2 xdut.vreff @n.xdut.xsce.xcore.xmst.nsg13_hv_nmos[ids]
tran 2n 90u 0 10n uic
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let vreff = v(xdut.vreff)
let istart = @n.xdut.xsce.xcore.xmst.nsg13_hv_nmos[ids]
wrdata startup.dat vdd v1 v2 vreff clk istart
.endc
.end
