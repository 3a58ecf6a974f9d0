junction: kit junction areas computed from w and ng when as = 0
* ============================================================================
* junction.sp   junction-area check of the sg13_hv subcircuits
* ============================================================================
* Device 1 computes its areas, device 2 has them written out for w = 10u, ng = 1
* (as = ad = 3.4p, ps = pd = 20.68u), device 3 has them far too small. Run at 85 C:
* leakage and drain C agree in 1 and 2 and differ in 3 when the kit computes them.
VD d 0 {vdd} ac 1
VDN0 d dn0 0
VDN1 d dn1 0
VDN2 d dn2 0
XN0 dn0 0 0 0 sg13_hv_nmos w=10u l=1u ng=1
XN1 dn1 0 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2 dn2 0 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=1e-15 ad=1e-15 ps=1e-9 pd=1e-9
VDP0 0 dp0 0
VDP1 0 dp1 0
VDP2 0 dp2 0
XP0 dp0 d d d sg13_hv_pmos w=10u l=1u ng=1
XP1 dp1 d d d sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XP2 dp2 d d d sg13_hv_pmos w=10u l=1u ng=1 as=1e-15 ad=1e-15 ps=1e-9 pd=1e-9
.control
op
let in0_pa = abs(i(VDN0))*1e12
echo "in0_pa = $&in0_pa"
let inhand_pa = abs(i(VDN1))*1e12
echo "inhand_pa = $&inhand_pa"
let insmall_pa = abs(i(VDN2))*1e12
echo "insmall_pa = $&insmall_pa"
let ip0_pa = abs(i(VDP0))*1e12
echo "ip0_pa = $&ip0_pa"
let iphand_pa = abs(i(VDP1))*1e12
echo "iphand_pa = $&iphand_pa"
let ipsmall_pa = abs(i(VDP2))*1e12
echo "ipsmall_pa = $&ipsmall_pa"
ac lin 1 1meg 1meg
let cn0_ff = abs(imag(i(VDN0)))/(2*pi*1e6)*1e15
echo "cn0_ff = $&cn0_ff"
let cnhand_ff = abs(imag(i(VDN1)))/(2*pi*1e6)*1e15
echo "cnhand_ff = $&cnhand_ff"
let cnsmall_ff = abs(imag(i(VDN2)))/(2*pi*1e6)*1e15
echo "cnsmall_ff = $&cnsmall_ff"
let cp0_ff = abs(imag(i(VDP0)))/(2*pi*1e6)*1e15
echo "cp0_ff = $&cp0_ff"
let cphand_ff = abs(imag(i(VDP1)))/(2*pi*1e6)*1e15
echo "cphand_ff = $&cphand_ff"
let cpsmall_ff = abs(imag(i(VDP2)))/(2*pi*1e6)*1e15
echo "cpsmall_ff = $&cpsmall_ff"
.endc
.end
