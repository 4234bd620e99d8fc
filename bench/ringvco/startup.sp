ringvco start-up: EN rises at 5 ns at code 15 and VTUNE = 0, the code that draws least; then code 0 for the current, and every code at both ends of VTUNE for the swing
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

* The swing is least at a middle code with VTUNE high, not at the start-up run's code, so a third run reads every
* code at both ends of VTUNE. The codes follow a Gray sequence from code 0, one slice moving at each step, and each
* code holds VTUNE low and then high for the last swing_high of its swing_segment. The post script reads the final
* 3 ns of each setting, which holds a whole cycle down to 0.67 GHz, under the lowest band. The ring's swing settles
* within about 1 mV in 24 ns after a code step and within 3 ns after a VTUNE step.
.param swing_lead = 10n
.param swing_segment = 30n
.param swing_high = 6n
.csparam sw_lead = {swing_lead}
.csparam sw_segment = {swing_segment}
.csparam sw_high = {swing_high}

.control
delete all
let sw_vdd = @vdd[dc]
let sw_delay = sw_lead + sw_segment - sw_high
let sw_width = sw_high - 100p
alter @vtune[pulse] = [ 0 $&sw_vdd $&sw_delay 100p 100p $&sw_width $&sw_segment ]

* Gray bit j rises after 2^j codes, and stays high for 2^(j+1) codes of every 2^(j+2)
let sw_d0 = sw_lead + sw_segment
let sw_d1 = sw_lead + 2 * sw_segment
let sw_d2 = sw_lead + 4 * sw_segment
let sw_d3 = sw_lead + 8 * sw_segment
let sw_w0 = 2 * sw_segment - 100p
let sw_w1 = 4 * sw_segment - 100p
let sw_w2 = 8 * sw_segment - 100p
let sw_w3 = 16 * sw_segment - 100p
let sw_p0 = 4 * sw_segment
let sw_p1 = 8 * sw_segment
let sw_p2 = 16 * sw_segment
let sw_p3 = 32 * sw_segment
alter @vb0[pulse] = [ 0 $&sw_vdd $&sw_d0 100p 100p $&sw_w0 $&sw_p0 ]
alter @vb1[pulse] = [ 0 $&sw_vdd $&sw_d1 100p 100p $&sw_w1 $&sw_p1 ]
alter @vb2[pulse] = [ 0 $&sw_vdd $&sw_d2 100p 100p $&sw_w2 $&sw_p2 ]
alter @vb3[pulse] = [ 0 $&sw_vdd $&sw_d3 100p 100p $&sw_w3 $&sw_p3 ]
let sw_stop = sw_lead + 16 * sw_segment
tran 10p $&sw_stop 0 10p
wrdata swing.txt v(outp) v(outn) v(vtune) v(b3) v(b2) v(b1) v(b0)
.endc
.end
