mirror_tails: presco_mirror tail currents per unit against the lin tails' unit
* ============================================================================
* mirror_tails.sp   tail copies per unit, each at its in-circuit voltage
* ============================================================================
* The extractor biases the mirror from the supply ramp, and each tail feeds
* its own stage through a zero-volt sense source: the amplifier, both lin
* OTAs and the limiter as followers at VREFF, the interpolator pairs, and the
* comparator's first stage with both inputs at VREFF. T_C2 swings rail to
* rail in the circuit, so it is held at VDD/2, the output stage's threshold,
* by a source that follows VDD and never forward-biases the drain.
.include $ROOT/spice/presco_sce.spice

* supply and bias chain
.param tramp = 10u
VDD  vdd 0 PWL(0 0 {tramp} {vdd})
REN  vdd en 10k
xsce vdd 0 en pb pb pbc nb nbc t_amp vref vreff presco_sce
xmir vdd 0 en pb pbc nb nbc pbl t_amp_m t_lina_m t_linb_m t_nl_m t_i0_m t_i80_m t_c1_m t_c2_m presco_mirror
.include $ROOT/benches/interp.inc

* sense sources, mirror side first
VSAMP  t_amp_m  t_amp  0
VSLINA t_lina_m t_lina 0
VSLINB t_linb_m t_linb 0
VSNL   t_nl_m   t_nl   0
VSI0   t_i0_m   t_i0   0
VSI80  t_i80_m  t_i80  0
VSC1   t_c1_m   t_c1   0
VSC2   t_c2_m   t_c2   0

* tail loads
xla  vdd 0 vreff qa qa t_lina presco_ota_lin
xlb  vdd 0 vreff qb qb t_linb presco_ota_lin
xnl  vdd 0 vreff qn qn t_nl presco_ota_nl
xcmp vdd 0 en vreff vreff clk t_c1 cs presco_comp
CCLK clk 0 200f
BCS  cs   0 V = v(vdd) / 2
BC2  t_c2 0 V = v(vdd) / 2

.save v(pb) v(pbl) v(t_c2) v(t_lina) i(VSAMP) i(VSLINA) i(VSLINB) i(VSNL) i(VSI0) i(VSI80) i(VSC1) i(VSC2)
.tran 20n 30u 0 20n uic
.control
set numdgt=7
run

* settled currents
meas tran i_amp  AVG i(VSAMP)  FROM=26u TO=30u
meas tran i_lina AVG i(VSLINA) FROM=26u TO=30u
meas tran i_linb AVG i(VSLINB) FROM=26u TO=30u
meas tran i_nl   AVG i(VSNL)   FROM=26u TO=30u
meas tran i_i0   AVG i(VSI0)   FROM=26u TO=30u
meas tran i_i80  AVG i(VSI80)  FROM=26u TO=30u
meas tran i_c1   AVG i(VSC1)   FROM=26u TO=30u
meas tran i_c2   AVG i(VSC2)   FROM=26u TO=30u
meas tran v_pb   AVG v(pb)     FROM=26u TO=30u
meas tran v_pbl  AVG v(pbl)    FROM=26u TO=30u
meas tran v_tc2  AVG v(t_c2)   FROM=26u TO=30u
meas tran v_lina AVG v(t_lina) FROM=26u TO=30u

* per unit, against the lin tails' unit
let unit     = (i_lina + i_linb) / 30
let amp_unit  = i_amp / 2 / unit
let lina_unit = i_lina / 15 / unit
let linb_unit = i_linb / 15 / unit
let nl_unit   = i_nl / 7 / unit
let i0_unit   = i_i0 / 4 / unit
let i80_unit  = i_i80 / 4 / unit
let c1_unit   = i_c1 / 12 / unit
let c2_unit   = i_c2 / 12 / unit

* largest deviation of any tail
let dev = vector(8)
let dev[0] = abs(amp_unit - 1)
let dev[1] = abs(lina_unit - 1)
let dev[2] = abs(linb_unit - 1)
let dev[3] = abs(nl_unit - 1)
let dev[4] = abs(i0_unit - 1)
let dev[5] = abs(i80_unit - 1)
let dev[6] = abs(c1_unit - 1)
let dev[7] = abs(c2_unit - 1)
let worst_pct = 100 * vecmax(dev)

let unit_ua = 1e6 * unit
let pb_v    = v_pb
let pbl_v   = v_pbl
let t_c2_v  = v_tc2
let t_lina_v = v_lina
print unit_ua amp_unit lina_unit linb_unit nl_unit i0_unit i80_unit c1_unit c2_unit worst_pct
print pb_v pbl_v t_c2_v t_lina_v
.endc
.end
