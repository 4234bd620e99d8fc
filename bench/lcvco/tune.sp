lcvco tuning: every code at VTUNE = 0 and 1.2 V, each kicked near its final swing and run to its ninth rising crossing
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VTUNE vtune 0 0
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn lcvco
CLP outp 0 20f
CLN outn 0 20f

* block's own settings
.param tune_tank = 1.8p
.param tune_floor = 1g

* a charge of 0.5 V on tune_tank, over 90 ps of pulse area, near the final swing
IKICK outn outp pulse(0 {0.5 * tune_tank / 90p} 100p 10p 10p 80p 1)

* the first and the ninth rising crossing after 2 ns give 8 cycles
.param tune_settle = 2n
.param tune_rises = 9

.include $ROOT/bench/osc/tune.ctl
.end
