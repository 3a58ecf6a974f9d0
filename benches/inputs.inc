* Bench inputs shared by the whole-circuit benches (osc, supply, startup, enable).
* The sensor's PTAT channel follows the simulator's temperature: VPTAT = kptat * T[K]
* (1.013 V at -20 C, 1.201 V at 27 C, 1.433 V at 85 C with kptat = 4 mV/K); the two crossover
* voltages are the corner's params vt0, vt80. Each pin is fed through 10 kOhm. CLK drives the
* 200 fF clock load that the specification sets. The deck that includes this defines the
* nodes vdd and en.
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
