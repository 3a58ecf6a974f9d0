sce: extractor with its mirror at the corner, settled figures
* ============================================================================
* sce.sp   extracted current, channel voltages and tail currents
* ============================================================================
* The supply ramps from 0 V (uic, no .ic), so the extractor starts unaided.
* Each tail reaches its real next stage (loads.inc) through a 0 V probe.
.include $ROOT/spice/presco_sce.spice

.param tramp = 10u
vdd  vdd 0 pwl(0 0 {tramp} {vdd})
ven  en_s 0 pwl(0 0 {tramp} {vdd})
ren  en_s en 10k
btk  tk 0 v=temper
xdut vdd 0 en pb pb pbc nb nbc t_amp_s vref vreff presco_sce
vpamp t_amp t_amp_s 0
xmir vdd 0 en pb pbc nb nbc pbl t_amp m_lina m_linb m_nl m_i0 m_i80 m_c1 m_c2 presco_mirror
vplina m_lina t_lina 0
vplinb m_linb t_linb 0
vpnl   m_nl   t_nl   0
vpi0   m_i0   t_i0   0
vpi80  m_i80  t_i80  0
vpc1   m_c1   t_c1   0
vpc2   m_c2   t_c2   0
.include $ROOT/benches/loads.inc

.save v(tk) v(vdd) v(pb) v(pbc) v(nb) v(nbc) v(pbl) v(vref) v(vreff) v(xdut.vchs) v(xdut.vchw)
+ i(vpamp) i(vplina) i(vplinb) i(vpnl) i(vpi0) i(vpi80) i(vpc1) i(vpc2) i(vdd)

.control
tran 20n 60u uic
meas tran ix_a     avg i(vpamp)       from=55u to=60u
meas tran vchs_v   avg v(xdut.vchs)   from=55u to=60u
meas tran vchw_v   avg v(xdut.vchw)   from=55u to=60u
meas tran vref_v   avg v(vref)        from=55u to=60u
meas tran vreff_v  avg v(vreff)       from=55u to=60u
meas tran pb_v     avg v(pb)          from=55u to=60u
meas tran pbc_v    avg v(pbc)         from=55u to=60u
meas tran nb_v     avg v(nb)          from=55u to=60u
meas tran nbc_v    avg v(nbc)         from=55u to=60u
meas tran pbl_v    avg v(pbl)         from=55u to=60u
meas tran ilina_a  avg i(vplina)      from=55u to=60u
meas tran ilinb_a  avg i(vplinb)      from=55u to=60u
meas tran inl_a    avg i(vpnl)        from=55u to=60u
meas tran ii0_a    avg i(vpi0)        from=55u to=60u
meas tran ii80_a   avg i(vpi80)       from=55u to=60u
meas tran ic1_a    avg i(vpc1)        from=55u to=60u
meas tran ic2_a    avg i(vpc2)        from=55u to=60u
meas tran idd_a    avg i(vdd)         from=55u to=60u
let ix_ua = 1e6*ix_a
echo "ix_ua = $&ix_ua"
let vchs_mv = 1e3*vchs_v
echo "vchs_mv = $&vchs_mv"
let vchw_mv = 1e3*vchw_v
echo "vchw_mv = $&vchw_mv"
let vref_mv = 1e3*vref_v
echo "vref_mv = $&vref_mv"
let vreff_mv = 1e3*vreff_v
echo "vreff_mv = $&vreff_mv"
echo "pb_v = $&pb_v"
echo "pbc_v = $&pbc_v"
echo "nb_v = $&nb_v"
echo "nbc_v = $&nbc_v"
echo "pbl_v = $&pbl_v"
let i_lina_ua = 1e6*ilina_a
echo "i_lina_ua = $&i_lina_ua"
let i_linb_ua = 1e6*ilinb_a
echo "i_linb_ua = $&i_linb_ua"
let i_nl_ua = 1e6*inl_a
echo "i_nl_ua = $&i_nl_ua"
let i_i0_ua = 1e6*ii0_a
echo "i_i0_ua = $&i_i0_ua"
let i_i80_ua = 1e6*ii80_a
echo "i_i80_ua = $&i_i80_ua"
let i_c1_ua = 1e6*ic1_a
echo "i_c1_ua = $&i_c1_ua"
let i_c2_ua = 1e6*ic2_a
echo "i_c2_ua = $&i_c2_ua"
let idd_ua = -1e6*idd_a
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
let vchs = v(xdut.vchs)
let vchw = v(xdut.vchw)
let ix = i(vpamp)
wrdata sce.dat vdd vchs vchw vref ix tk
.endc
.end
