startup: from VDD = 3.0 V to the core at 90 % amplitude with CLK toggling
* ============================================================================
* startup.sp   whole-circuit start-up from a 10 us supply ramp
* ============================================================================
* EN is tied to VDD through 10 kOhm; no .ic and no .nodeset. The start-up is
* sensed on its gate net SU, labelled in the drawn extractor. The record ends
* at 40 us and uses KLU, each checked against the 90 us record with the sparse
* solver, and integrates by the trapezoidal rule at a 20 ns largest step in
* place of Gear at 10 ns: t_start within 0.004 us in a fifth less time
* (doc/notes/ci-time-table.md).
VDD vdd 0 PWL(0 0 10u {vdd})
REN vdd en 10k
.include $ROOT/benches/inputs.inc
.options klu method=trap

.control
set wr_singlescale
set wr_vecnames
save vdd clk xdut.v1 xdut.v2 xdut.vreff xdut.xsce.xcore.su
tran 2n 40u 0 20n uic
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let vreff = v(xdut.vreff)
let su = v(xdut.xsce.xcore.su)
wrdata startup.dat vdd v1 v2 vreff clk su
.endc
.end
