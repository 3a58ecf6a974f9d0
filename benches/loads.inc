* ============================================================================
* loads.inc   next stages of every mirror tail, core held quiet
* ============================================================================
* Each tail drives the block it feeds in presco_top. The limiter sees no
* differential input (INP = INN = OUT), so the core cannot oscillate and a
* long supply ramp stays cheap to simulate.

.include $ROOT/benches/interp.inc

* core transconductors and capacitors
xla  vdd 0 vreff q1 q1 t_lina presco_ota_lin
xlb  vdd 0 q1 q2 q2 t_linb presco_ota_lin
xnl  vdd 0 q1 q1 q1 t_nl presco_ota_nl
xc1  q1 0 presco_mcap
xc2  q2 0 presco_mcap

* comparator and clock load
xcmp vdd 0 en q1 vreff clk t_c1 t_c2 presco_comp
cclk clk 0 200f
