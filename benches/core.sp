core: presco_osc with presco_interp, tails from bench sources
* ============================================================================
* core.sp   Van der Pol core alone, kicked by the supply ramp
* ============================================================================
* Tails and VREFF are bench stand-ins (VREFF 0.815 V, its value at tt, 27 C), ramped with VDD.
VDD vdd 0 PWL(0 0 10u {vdd})
VRF vref_s 0 PWL(0 0 10u 0.815)
RRF vref_s vreff 10k
BPT vptat_s 0 V={kptat}*(temper+273.15)*min(time/10u,1)
RPT vptat_s vptat 10k
V0 vt0_s 0 PWL(0 0 10u {vt0})
R0 vt0_s vt0 10k
V80 vt80_s 0 PWL(0 0 10u {vt80})
R80 vt80_s vt80 10k
BI0 vdd ti0 I=2u*min(time/10u,1)
BI80 vdd ti80 I=2u*min(time/10u,1)
BLA vdd tla I=6u*min(time/10u,1)
BLB vdd tlb I=6u*min(time/10u,1)
BNL vdd tnl I=3u*min(time/10u,1)
XI vdd 0 vptat vt0 vt80 ti0 ti80 tla tlb tnl presco_interp
.include $ROOT/spice/presco_osc.spice
XO vdd 0 vreff v1 v2 tla tlb tnl presco_osc
.save v(v1) v(v2) v(vreff) i(VDD)
.tran 2n 50u 0 5n uic
.control
run
let v12 = v(v1) - v(v2)
let v1r = v(v1) - v(vreff)
let idd = -i(VDD)
meas tran ta WHEN v12=0 RISE=1 TD=24u
meas tran tb WHEN v12=0 RISE=21 TD=24u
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
let idd_core_ua = 1e6*iddavg
print freq_mhz amp_mv amp_neg_mv v12_mv v12_neg_mv v12_mean_mv idd_core_ua
.endc
.end
