xloop: extractor loop gain, opened at the amplifier output with a Tian probe
* ============================================================================
* xloop.sp   phase margin of the extractor loop
* ============================================================================
* PB carries the whole mirror, VREF the strong branch and its filter.
* T = (Tv*Ti - 1)/(Tv + Ti + 2) from one voltage and one current injection;
* T(0) real and positive is negative feedback.
.include $ROOT/spice/presco_sce.spice

vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vtl  vtl 0 1.8
xdut vdd 0 en pb ao pbc nb nbc t_amp vref vreff presco_sce
vi ao pb dc 0 ac 0
ii 0 pb dc 0 ac 0
xmir vdd 0 en pb pbc nb nbc pbl t_amp vtl vtl vtl vtl vtl vtl vtl presco_mirror

* Newton, gmin and source stepping fail on this loop, which also has a dead DC
* solution, so the operating point comes from a 100 us operating-point transient.
* op and both ac runs repeat it; 300 us gave the same margin to 1e-6 deg.
* VCHS and VCHW are printed to show a run that stopped off the balance.
.save v(ao) v(pb) i(vi) v(xdut.vchs) v(xdut.vchw) v(vref)

.control
optran 0 0 0 100n 100u 0
op
let vchs_mv = 1e3*v(xdut.vchs)
let vchw_mv = 1e3*v(xdut.vchw)
echo "vchs_mv = $&vchs_mv"
echo "vchw_mv = $&vchw_mv"
print v(pb) v(xdut.vchs) v(xdut.vchw) v(vref)
alter @vi[acmag]=1
alter @ii[acmag]=0
ac dec 20 0.1 100meg
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 20 0.1 100meg
let tv = -ac1.v(ao)/ac1.v(pb)
let ti = -ac2.i(vi)/(1 + ac2.i(vi))
let t = (tv*ti - 1)/(tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata xloop.dat t_re t_im
.endc
.end
