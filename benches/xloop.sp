* xloop: extractor loop gain, broken at the amplifier's OUT -> PB with a Tian probe
* PB carries the whole presco_mirror (every tail copy, bias legs) and the core's sources;
* VREF carries the strong branch and the VREFF filter. The operating point is the closed
* loop's (probe at 0 V DC). Two .ac runs: voltage injection, then current injection.
*   vi: + at the amplifier output (ao), - at the PB line;  ii: AC current into the PB line
*   Tv = -v(ao)/v(pb)  Ti = -i(vi)/(1 + i(vi))  T = (Tv*Ti - 1)/(Tv + Ti + 2)
* checked on an inverting one-pole amplifier in feedback: T(0) real and positive there.
* T > 0 at low frequency means negative feedback.
.include $ROOT/spice/presco_sce.spice

vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vtl  vtl 0 1.8
xdut vdd 0 en pb ao pbc nb nbc t_amp vref vreff presco_sce
vi ao pb dc 0 ac 0
ii 0 pb dc 0 ac 0
xmir vdd 0 en pb pbc nb nbc pbl t_amp vtl vtl vtl vtl vtl vtl vtl presco_mirror

* ngspice's Newton, gmin and source stepping fail on this loop (it also has a dead DC
* solution), and at ff_hot its default operating-point transient (10 us) stopped before the
* loop had settled (VCHS 10 mV below VCHW). The operating point is therefore found by a 300 us
* operating-point transient alone (optran), long against the loop's settling, and the
* bench prints vchs_mv and vchw_mv so that a run off the balance shows.
.save v(ao) v(pb) i(vi) v(xdut.vchs) v(xdut.vchw) v(vref)

.control
optran 0 0 0 100n 300u 0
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
