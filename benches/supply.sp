supply: settled frequency at 3.0, 3.3 and 3.6 V, typical process, 27 C
* ============================================================================
* supply.sp   frequency change over the supply range
* ============================================================================
.param vsup = {vdd}
VDD vdd 0 PWL(0 0 10u {vsup})
REN vdd en 10k
* same record, solver and integration as osc.sp
.include $ROOT/benches/inputs.inc
.options klu method=trap
.control
set wr_singlescale
set wr_vecnames
save vdd clk
alterparam vsup = 3.0
reset
tran 2n 45u 0 20n uic
wrdata supply_30.dat vdd clk
destroy all
alterparam vsup = 3.6
reset
tran 2n 45u 0 20n uic
wrdata supply_36.dat vdd clk
destroy all
alterparam vsup = {vdd}
reset
tran 2n 45u 0 20n uic
wrdata supply_33.dat vdd clk
.endc
.end
