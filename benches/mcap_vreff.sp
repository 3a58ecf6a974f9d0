mcap_vreff: first-harmonic C of presco_mcap at VREFF, 150 mV at 1 MHz
* ============================================================================
* mcap_vreff.sp   MOS capacitor C at the extractor's VREFF
* ============================================================================
* TOP follows VREFF from the supply ramp on. The 150 mV sine, the core's V1
* peak about VREFF at tt, starts at 24 us once VREFF has settled, and C is
* the quadrature part of the source current over the six periods 26..32 us.
.include $ROOT/spice/presco_sce.spice

* supply and bias chain
.param tramp = 10u
VDD  vdd 0 PWL(0 0 {tramp} {vdd})
REN  vdd en 10k
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
.include $ROOT/benches/interp.inc

* core OTAs and comparator as loads of their tails, outputs at VREFF
xla  vdd 0 vreff qa qa t_lina presco_ota_lin
xlb  vdd 0 vreff qb qb t_linb presco_ota_lin
xnl  vdd 0 vreff qn qn t_nl presco_ota_nl
xcmp vdd 0 en vreff vreff clk t_c1 t_c2 presco_comp
CCLK clk 0 200f

* capacitor under test
.param amp = 0.15 fsig = 1e6 ton = 24u
BT   top_s 0 V = v(vreff) + {amp} * sin(2 * pi * {fsig} * (time - {ton})) * (time > {ton})
VM   top_s top 0
XC   top 0 presco_mcap

.save v(vreff) i(VM)
.tran 5n 32u 0 5n uic
.control
run
let iq = i(VM) * cos(2 * pi * 1e6 * (time - 24u))
meas tran q INTEG iq FROM=26u TO=32u
meas tran vref_avg AVG v(vreff) FROM=26u TO=32u
meas tran vref_pp PP v(vreff) FROM=26u TO=32u
let c_vreff_pf = 1e12 * 2 * q / (6u * 0.15 * 2 * pi * 1e6)
let vreff_mv = 1e3 * vref_avg
let vreff_ripple_mv = 1e3 * vref_pp
print c_vreff_pf vreff_mv vreff_ripple_mv
.endc
.end
