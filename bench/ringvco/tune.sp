ringvco tuning: every code at VTUNE = 0 and 1.2 V, each kicked near its final swing and run to its third rising crossing
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VTUNE vtune 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn ringvco
CLP outp 0 20f
CLN outn 0 20f

* block's own settings: about 40 fF across the outputs, and the lowest band near 0.95 GHz at the slow corners
.param tune_tank = 40f
.param tune_floor = 0.85g

* a charge of 0.5 V on tune_tank, over 90 ps of pulse area, near the final swing
IKICK outn outp pulse(0 {0.5 * tune_tank / 90p} 100p 10p 10p 80p 1)

* The ring settles within a few cycles of the kick, so two cycles read after 0.6 ns hold the frequency to 0.1%.
.param tune_settle = 0.6n
.param tune_rises = 3

.include $ROOT/bench/osc/tune.ctl
.end
