osc: whole PRESCO circuit from a supply ramp, settled clock into 200 fF
* ============================================================================
* osc.sp   settled frequency, duty, swing and supply current
* ============================================================================
* The 10 us supply ramp from 0 V is the oscillation's only kick (uic, no .ic,
* no .nodeset). 45 us holds the slowest envelope settling seen over 84 runs
* (20.8 us, ss_cold, mismatch) and 20 periods; presco.measure refuses a
* window whose envelope is still moving. The record was cut from 50 us and
* the sparse solver swapped for KLU, each within 0.03 % of f of the 50 us
* records (doc/notes/ci-time-records.md). The trapezoidal rule at a 20 ns
* largest step gives the f of Gear at 10 ns within 0.01 % in 38 % fewer steps
* (doc/notes/ci-time-table.md).
VDD vdd 0 PWL(0 0 10u {vdd})
REN vdd en 10k
.include $ROOT/benches/inputs.inc
.options klu method=trap

.control
set wr_singlescale
set wr_vecnames
save vdd clk xdut.v1 xdut.v2 xdut.vreff xdut.pb VDD#branch xdut.xsce.xcore.su
tran 2n 45u 0 20n uic
let idd = -i(VDD)
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let vreff = v(xdut.vreff)
let pb = v(xdut.pb)
let su = v(xdut.xsce.xcore.su)
wrdata osc.dat vdd clk v1 v2 vreff pb idd su
.endc
.end
