* ============================================================================
* loads.inc   next stages of every mirror tail, core held quiet
* ============================================================================
* Each tail drives the block it feeds in presco_top. The limiter sees no
* differential input (INP = INN = OUT), so the core cannot oscillate and a
* long supply ramp stays cheap to simulate.

* temperature inputs, ramped with the supply over {tramp}
BPTAT vptat_s 0 V = {kptat} * (temper + 273.15) * min(time / {tramp}, 1)
RPTAT vptat_s vptat 10k
BT0   vt0_s   0 V = {vt0} * min(time / {tramp}, 1)
RT0   vt0_s   vt0 10k
BT80  vt80_s  0 V = {vt80} * min(time / {tramp}, 1)
RT80  vt80_s  vt80 10k

* interpolator, its currents join the core tails
xint vdd 0 vptat vt0 vt80 t_i0 t_i80 t_lina t_linb t_nl presco_interp

* core transconductors and capacitors
xla  vdd 0 vreff q1 q1 t_lina presco_ota_lin
xlb  vdd 0 q1 q2 q2 t_linb presco_ota_lin
xnl  vdd 0 q1 q1 q1 t_nl presco_ota_nl
xc1  q1 0 presco_mcap
xc2  q2 0 presco_mcap

* comparator and clock load
xcmp vdd 0 en q1 vreff clk t_c1 t_c2 presco_comp
cclk clk 0 200f
