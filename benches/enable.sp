enable: restart after EN-low pulses of 200 ns and 100 us, and the EN-low current
* ============================================================================
* enable.sp   restart after EN-low pulses, off current
* ============================================================================
VDD vdd 0 PWL(0 0 10u {vdd})
VEN en_s 0 PWL(0 0 10u {vdd} 70u {vdd} 70.01u 0 70.2u 0 70.21u {vdd} 130u {vdd} 130.01u 0 230u 0 230.01u {vdd})
REN en_s en 10k
.include $ROOT/benches/inputs.inc
.control
set wr_singlescale
set wr_vecnames
save vdd en clk xdut.v1 xdut.vreff VDD#branch
tran 2n 290u 0 10n uic
let idd = -i(VDD)
let v1 = v(xdut.v1)
let vreff = v(xdut.vreff)
wrdata enable.dat vdd en v1 vreff clk idd
.endc
.end
