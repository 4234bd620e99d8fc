lcvco start-up: EN rises at 5 ns, code 15 and VTUNE = 0, the slowest start and least swing
VDD vdd 0 {vdd}
VEN en 0 pulse(0 {vdd} 5n 100p 100p 1 2)
VTUNE vtune 0 0
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VB3 b3 0 {vdd}
Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn lcvco
CLP outp 0 20f
CLN outn 0 20f

* 90 aC across the tank as EN crosses half supply, under 60 uV on the tank's 1.9 pF
IKICK outn outp pulse(0 1u 5.05n 10p 10p 80p 1)

* the early stop checks every 5 ns from 35 ns over the last 25 ns
.param startup_first = 35n
.param startup_window = 25n
.param startup_step = 5n

.include $ROOT/bench/osc/startup.ctl
.end
