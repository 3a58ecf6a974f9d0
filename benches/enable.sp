PRESCO enable: restart after EN-low pulses of 200 ns and 100 us, and the current with EN low
* VDD ramps from 0 V to {vdd} in 10 us. EN (through 10 kOhm, 10 ns edges) follows the supply,
* falls for 200 ns at 70 us and for 100 us at 130 us. presco.measure enable prints t_restart1_us,
* t_restart2_us, their worse t_restart_us (EN rising to core at 90 % amplitude and CLK toggling)
* and ioff_ua (mean supply current over the second half of the long EN-low interval).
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
