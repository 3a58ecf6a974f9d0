mcap: small-signal C of presco_mcap against its gate voltage
* ============================================================================
* mcap.sp   MOS capacitor C-V and its swing-averaged value
* ============================================================================
* The swing average is the first-harmonic C for TOP = 0.815 V + 100 mV sin(theta).
VT top 0 DC 0.815 AC 1
XC top 0 presco_mcap
.control
set ac_c = ( )
let cv = vector(9)
let wv = vector(9)
let cg = vector(31)
let k = 0
foreach th -80 -60 -40 -20 0 20 40 60 80
  let vv = 0.815 + 0.1*sin($th*pi/180)
  alter VT dc = vv
  ac lin 1 1e6 1e6
  let cv[k] = -imag(i(VT))/(2*pi*1e6)
  let wv[k] = cos($th*pi/180)^2
  let k = k + 1
end
let c_mcap_sw_pf = 1e12*mean(cv*wv)/mean(wv)
let c_mcap_pf = 1e12*cv[4]
let c_mcap_m100_pf = 1e12*cv[0]
let c_mcap_p100_pf = 1e12*cv[8]
print c_mcap_pf c_mcap_sw_pf c_mcap_m100_pf c_mcap_p100_pf
* C-V curve 0 .. 1.5 V for the datasheet
let k = 0
foreach vv 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5
  alter VT dc = $vv
  ac lin 1 1e6 1e6
  let cg[k] = -imag(i(VT))/(2*pi*1e6)
  let cpf = cg[k]*1e12
  echo "cv $vv V $&cpf pF"
  let k = k + 1
end
.endc
.end
