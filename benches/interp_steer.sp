interp_steer: presco_interp steered currents at VPTAT = VT0 and at VPTAT = VT80
* ============================================================================
* interp_steer.sp   steered currents at the two crossover voltages
* ============================================================================
* The tails come from the extractor and mirror, and each output feeds the
* tail that it trims in the core, through a 0 V source that reads its current.
* VPTAT sits at VT0 until 30 us and then moves to VT80 within 1 us.
.include $ROOT/spice/presco_sce.spice

* supply and bias chain
.param tramp = 10u
VDD  vdd 0 PWL(0 0 {tramp} {vdd})
REN  vdd en 10k
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp t_lina t_linb t_nl t_i0 t_i80 t_c1 t_c2 presco_mirror

* temperature inputs through 10 kOhm, ramped with the supply
.param tstep = 30u
BPTAT vptat_s 0 V = ({vt0} + ({vt80} - {vt0}) * min(max((time - {tstep}) / 1u, 0), 1)) * min(time / {tramp}, 1)
RPTAT vptat_s vptat 10k
BT0   vt0_s   0 V = {vt0} * min(time / {tramp}, 1)
RT0   vt0_s   vt0 10k
BT80  vt80_s  0 V = {vt80} * min(time / {tramp}, 1)
RT80  vt80_s  vt80 10k

* interpolator under test
xint vdd 0 vptat vt0 vt80 t_i0 t_i80 dia dib din presco_interp
VMA  dia  t_lina 0
VMB  dib  t_linb 0
VMN  t_nl din    0

* core OTAs and comparator as loads of their tails, outputs at VREFF
VML  t_lina la_tail 0
xla  vdd 0 vreff qa qa la_tail presco_ota_lin
xlb  vdd 0 vreff qb qb t_linb presco_ota_lin
xnl  vdd 0 vreff qn qn t_nl presco_ota_nl
xcmp vdd 0 en vreff vreff clk t_c1 t_c2 presco_comp
CCLK clk 0 200f

.save i(VMA) i(VMB) i(VMN) i(VML) v(t_lina) v(t_nl) v(t_i0) v(t_i80)
.tran 20n 40u 0 50n uic
.control
run
let ia = i(VMA) * 1e6
let ib = i(VMB) * 1e6
let in = i(VMN) * 1e6
let il = i(VML) * 1e6

* averages over the last 4 us of each step
meas tran dia_vt0_ua  AVG ia FROM=26u TO=30u
meas tran dib_vt0_ua  AVG ib FROM=26u TO=30u
meas tran din_vt0_ua  AVG in FROM=26u TO=30u
meas tran dia_vt80_ua AVG ia FROM=36u TO=40u
meas tran dib_vt80_ua AVG ib FROM=36u TO=40u
meas tran din_vt80_ua AVG in FROM=36u TO=40u
meas tran lina_vt0_ua  AVG il FROM=26u TO=30u
meas tran lina_vt80_ua AVG il FROM=36u TO=40u
meas tran v_lina      AVG v(t_lina) FROM=26u TO=30u
meas tran v_nl        AVG v(t_nl)   FROM=26u TO=30u
let dia_span_ua = dia_vt80_ua - dia_vt0_ua
print dia_vt0_ua dia_vt80_ua dia_span_ua dib_vt0_ua dib_vt80_ua din_vt0_ua din_vt80_ua lina_vt0_ua lina_vt80_ua v_lina v_nl
.endc
.end
