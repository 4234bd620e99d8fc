* lcvco frequency table: each code kicked near its final swing, VTUNE held, ramped to the supply and held
@MODELS@
@INCLUDES@

VDD vdd 0 @VDD@
VEN en 0 @VDD@
VTUNE vtune 0 @VTUNE_SOURCE@
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn lcvco
CLP outp 0 20f
CLN outn 0 20f

* about 0.5 V across the tank at 0.1 ns, near the final swing
IKICK outn outp pulse(0 10m 100p 10p 10p 80p 1)

.control
set num_threads=1
set wr_singlescale
@RUNS@
quit
.endc
.end
