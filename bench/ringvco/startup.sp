ringvco start-up: EN rises at 5 ns, code 15 and VTUNE = 0, the least current and swing; then code 0 for the current
VDD vdd 0 {vdd}
VEN en 0 pulse(0 {vdd} 5n 100p 100p 1 2)
VTUNE vtune 0 0
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VB3 b3 0 {vdd}
Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn ringvco
CLP outp 0 20f
CLN outn 0 20f

* 9 aC across the outputs as EN crosses half supply, under the 0.45 mV of kT/C on the ring's 20 fF
IKICK outn outp pulse(0 0.1u 5.05n 10p 10p 80p 1)

* the ring settles within a few ns, so the early stop checks every 2 ns from 20 ns over the last 12 ns, nine cycles of the lowest band under mismatch
.param startup_first = 20n
.param startup_window = 12n
.param startup_step = 2n

.include $ROOT/bench/osc/startup.ctl

* The core draws most at code 0, so a second run there gives the current row.
.control
delete all
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
tran 10p 25n 0 10p
wrdata current.txt v(outp) v(outn) i(vdd) v(en)
.endc
.end
