* ============================================================================
* inputs.inc   bench inputs and load of the whole-circuit testbenches
* ============================================================================
* VPTAT follows the simulator temperature (kptat * T[K]); every pin is fed
* through 10 kOhm.
BPTAT vptat_s 0 V = {kptat} * (temper + 273.15)
RPTAT vptat_s vptat 10k
VT0 vt0_s 0 {vt0}
RT0 vt0_s vt0 10k
VT80 vt80_s 0 {vt80}
RT80 vt80_s vt80 10k
CLOAD clk 0 200f
XDUT vdd 0 en vptat vt0 vt80 clk presco_top
.include $ROOT/spice/presco_sce.spice
.include $ROOT/spice/presco_osc.spice
.include $ROOT/spice/presco_top.spice
