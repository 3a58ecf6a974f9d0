enable: restart after EN-low pulses of 200 ns and 100 us, and the EN-low current
* ============================================================================
* enable.sp   restart after EN-low pulses, off current
* ============================================================================
VDD vdd 0 PWL(0 0 10u {vdd})
* EN falls at 35 us, once the core has settled, and each restart gets 30 us,
* about twice the slowest seen (15.8 us, ff_hot).
VEN en_s 0 PWL(0 0 10u {vdd} 35u {vdd} 35.01u 0 35.2u 0 35.21u {vdd} 65u {vdd} 65.01u 0 165u 0 165.01u {vdd})
REN en_s en 10k
* The trapezoidal rule at a 20 ns largest step, as in osc.sp: the restart
* times of Gear at 10 ns within 0.012 us in 42-43 % fewer steps, most of them in
* the 100 us stretch with EN low (doc/notes/ci-time-table.md).
.include $ROOT/benches/inputs.inc
.options klu method=trap
.control
set wr_singlescale
set wr_vecnames
save vdd en clk xdut.v1 xdut.vreff VDD#branch
tran 2n 195u 0 20n uic
let idd = -i(VDD)
let v1 = v(xdut.v1)
let vreff = v(xdut.vreff)
wrdata enable.dat vdd en v1 vreff clk idd
.endc
.end
