xstart: extractor, amplifier and mirror start unaided on a supply ramp
* ============================================================================
* xstart.sp   extractor start-up on a supply ramp of {tramp}
* ============================================================================
* No .ic and no .nodeset. The tails feed their real next stages (loads.inc),
* because a bench source on a PMOS drain back-drives VDD through the drain's
* junction while the supply is low.
.include $ROOT/spice/presco_sce.spice

vdd  vdd 0 pwl(0 0 {tramp} {vdd})
ren  vdd en 10k
xdut vdd 0 en pb pb pbc nb nbc t_amp_s vref vreff presco_sce
vpamp t_amp t_amp_s 0
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror
.include $ROOT/benches/loads.inc

.save v(vdd) i(vpamp) v(xdut.xcore.su) i(vdd)
* Steps of at most tramp / 2000, and 20 ns for the 10 us ramp: the 1 ms ramp
* gave the same figures at 500 ns as at 100 and 20 ns (doc/notes/ci-time-table.md).
.options klu
.tran 20n {tramp + 40u} 0 {max(20n, tramp / 2000)} uic

.control
run
meas tran backflow_a MAX i(vdd)
let vdd_backflow_ua = 1e6*backflow_a
echo "vdd_backflow_ua = $&vdd_backflow_ua"
let ix = i(vpamp)
let su = v(xdut.xcore.su)
set wr_singlescale
set wr_vecnames
wrdata xstart.dat vdd ix su
.endc
.end
