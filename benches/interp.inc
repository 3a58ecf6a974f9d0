* ============================================================================
* interp.inc   interpolator and its temperature inputs, ramped with the supply
* ============================================================================
* temperature inputs over {tramp}
BPTAT vptat_s 0 V = {kptat} * (temper + 273.15) * min(time / {tramp}, 1)
RPTAT vptat_s vptat 10k
BT0   vt0_s   0 V = {vt0} * min(time / {tramp}, 1)
RT0   vt0_s   vt0 10k
BT80  vt80_s  0 V = {vt80} * min(time / {tramp}, 1)
RT80  vt80_s  vt80 10k

* interpolator, its currents join the core tails
xint vdd 0 vptat vt0 vt80 t_i0 t_i80 t_lina t_linb t_nl presco_interp

