sce_cap: first-harmonic C of presco_sce_cap on VREFF and on VCHW, 10 mV at 1 MHz
* ============================================================================
* sce_cap.sp   filter capacitance at the extractor's VREFF and VCHW
* ============================================================================
* The extractor biases the cells under test from the supply ramp, its filter
* node VCHW read inside presco_sce. Each pin of the cells under test follows
* its own node, and a 10 mV sine starts at 24 us on one pin of each copy while
* the other pin stays at its bias. C is the quadrature part of the source
* current over the six periods 26..32 us.
.include $ROOT/spice/presco_sce.spice

* supply and bias chain
.param tramp = 10u
VDD   vdd 0 PWL(0 0 {tramp} {vdd})
REN   vdd en 10k
xsce  vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir  vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
.include $ROOT/benches/loads.inc

* capacitors under test
.param amp = 0.01 fsig = 1e6 ton = 24u
BFS   f_s  0 V = v(vreff) + {amp} * sin(2 * pi * {fsig} * (time - {ton})) * (time > {ton})
BFW   fw_s 0 V = v(xsce.vchw)
VMF   f_s  f 0
XF    f fw_s 0 presco_sce_cap

BWS   w_s  0 V = v(xsce.vchw) + {amp} * sin(2 * pi * {fsig} * (time - {ton})) * (time > {ton})
BWF   wf_s 0 V = v(vreff)
VMW   w_s  w 0
XW    wf_s w 0 presco_sce_cap

.save v(vreff) v(xsce.vchw) i(VMF) i(VMW)
.tran 5n 32u 0 5n uic
.control
run
let iqf = i(VMF) * cos(2 * pi * 1e6 * (time - 24u))
let iqw = i(VMW) * cos(2 * pi * 1e6 * (time - 24u))
meas tran qf INTEG iqf FROM=26u TO=32u
meas tran qw INTEG iqw FROM=26u TO=32u
meas tran vreff_avg AVG v(vreff) FROM=26u TO=32u
meas tran vchw_avg AVG v(xsce.vchw) FROM=26u TO=32u
meas tran vreff_pp PP v(vreff) FROM=26u TO=32u
let c_vreff_pf = 1e12 * 2 * qf / (6u * 0.01 * 2 * pi * 1e6)
let c_vchw_pf = 1e12 * 2 * qw / (6u * 0.01 * 2 * pi * 1e6)
let vreff_mv = 1e3 * vreff_avg
let vchw_mv = 1e3 * vchw_avg
let vreff_ripple_mv = 1e3 * vreff_pp
print c_vreff_pf c_vchw_pf vreff_mv vchw_mv vreff_ripple_mv
.endc
.end
