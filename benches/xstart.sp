* xstart: the extractor, its amplifier and its mirror start unaided on a VDD ramp
* VDD 0 -> {vdd} in {tramp} from 0 V everywhere (uic, no .ic, no .nodeset); EN tied to VDD
* through 10 kOhm. Each T_* tail drives a 1.8 V bench source (the drain level of its real
* load); ix is the extracted current's copy into the amplifier tail T_AMP (ratio 1, 2 units),
* istart the start-up device's drain current (xcore.MST, pulls PB). The run goes on 40 us
* after the ramp's end, so that the settled value is on record.
.include $ROOT/spice/presco_sce.spice

vdd  vdd 0 pwl(0 0 {tramp} {vdd})
ren  vdd en 10k
vtl  vtl 0 1.8
xdut vdd 0 en pb pb pbc nb nbc t_amp_s vref vreff presco_sce
vpamp t_amp t_amp_s 0
xmir vdd 0 en pb pbc nb nbc pbl t_amp vtl vtl vtl vtl vtl vtl vtl presco_mirror

.save v(vdd) i(vpamp) @n.xdut.xcore.xmst.nsg13_hv_nmos[ids]
.tran 20n {tramp + 40u} uic

.control
run
let ix = i(vpamp)
let istart = @n.xdut.xcore.xmst.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata xstart.dat vdd ix istart
.endc
.end
