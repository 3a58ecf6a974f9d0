interp: presco_interp output currents against VPTAT
* ============================================================================
* interp.sp   interpolator currents over the VPTAT range
* ============================================================================
* Outputs sit on sources at the tails' operating voltages (2.1 V lin, 1.5 V nl).
* Pair tails are 2 uA bench stand-ins.
VDD vdd 0 {vdd}
VPT vptat_s 0 1.2
RPT vptat_s vptat 10k
V0 vt0_s 0 {vt0}
R0 vt0_s vt0 10k
V80 vt80_s 0 {vt80}
R80 vt80_s vt80 10k
I0 vdd ti0 2u
I80 vdd ti80 2u
XI vdd 0 vptat vt0 vt80 ti0 ti80 dia dib din presco_interp
VA dia 0 2.1
VB dib 0 2.1
VN din 0 1.5
* kptat and VPTAT(temper) as nodes, for the control section
BK kp 0 V={kptat}
BTC vtc 0 V={kptat}*(temper+273.15)
.save i(VA) i(VB) i(VN) i(VDD) v(ti0) v(ti80) v(vptat_s) v(kp) v(vtc)
.control
let tk = 273.15
dc VPT 0.9 1.5 0.002
let x = v(vptat_s)
let ia = i(VA)*1e6
let ib = i(VB)*1e6
let in = i(VN)*1e6
let kp = v(kp)[0]
let vm20 = kp*(tk-20)
let v27 = kp*(tk+27)
let v85 = kp*(tk+85)
let vtc = v(vtc)[0]
meas dc dia_m20_ua FIND ia WHEN x=vm20
meas dc dia_27_ua FIND ia WHEN x=v27
meas dc dia_85_ua FIND ia WHEN x=v85
meas dc dib_27_ua FIND ib WHEN x=v27
meas dc din_m20_ua FIND in WHEN x=vm20
meas dc din_27_ua FIND in WHEN x=v27
meas dc din_85_ua FIND in WHEN x=v85
meas dc dia_ua_at_temp FIND ia WHEN x=vtc
meas dc vti80_85 FIND v(ti80) WHEN x=v85
let idd_interp_ua = -i(VDD)*1e6
meas dc idd_interp_27_ua FIND idd_interp_ua WHEN x=v27
print dia_m20_ua dia_27_ua dia_85_ua dib_27_ua din_m20_ua din_27_ua din_85_ua dia_ua_at_temp vti80_85 idd_interp_27_ua
.endc
.end
