core: presco_osc with its real tails and VREFF, kicked by the supply ramp
* ============================================================================
* core.sp   Van der Pol core alone, kicked by the supply ramp
* ============================================================================
* The extractor, mirror and interpolator bias the core. The comparator's
* tails feed a comparator whose inputs sit at VREFF, so the core carries no
* comparator load.
.include $ROOT/spice/presco_sce.spice
.include $ROOT/spice/presco_osc.spice

* supply and bias chain
.param tramp = 10u
VDD  vdd 0 PWL(0 0 {tramp} {vdd})
REN  vdd en 10k
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
.include $ROOT/benches/interp.inc
xcmp vdd 0 en vreff vreff clk t_c1 t_c2 presco_comp
cclk clk 0 200f

* core under test
XO   vdd 0 vreff v1 v2 t_lina t_linb t_nl presco_osc

.save v(v1) v(v2) v(vreff) i(VDD)
.tran 2n 50u 0 5n uic
.control
run
let v12 = v(v1) - v(v2)
let v1r = v(v1) - v(vreff)
let idd = -i(VDD)
meas tran ta WHEN v12=0 RISE=1 TD=28u
meas tran tb WHEN v12=0 RISE=21 TD=28u
let freq_mhz = 20/(tb - ta)/1e6
meas tran a1max MAX v1r FROM=ta TO=tb
meas tran a1min MIN v1r FROM=ta TO=tb
meas tran a12max MAX v12 FROM=ta TO=tb
meas tran a12min MIN v12 FROM=ta TO=tb
meas tran v12avg AVG v12 FROM=ta TO=tb
meas tran iddavg AVG idd FROM=ta TO=tb
let amp_mv = 1e3*a1max
let amp_neg_mv = -1e3*a1min
let v12_mv = 1e3*a12max
let v12_neg_mv = -1e3*a12min
let v12_mean_mv = 1e3*v12avg
let idd_ua = 1e6*iddavg
print freq_mhz amp_mv amp_neg_mv v12_mv v12_neg_mv v12_mean_mv idd_ua
.endc
.end
