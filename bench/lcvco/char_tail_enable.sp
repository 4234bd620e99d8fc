* tail_mirror enabled at 1 ns with a 100 ps edge, tail at 0.4 V
@MODELS@
.include @NETLIST@

VDD vdd 0 @VDD@
VEN en 0 pulse(0 @VDD@ 1n 100p 100p 1u 2u)
VTAIL tail 0 0.4
X1 tail en vdd 0 tail_mirror

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
let enable = v(en)
let bias = v(x1.bias)
set wr_singlescale
set wr_vecnames
wrdata enable.txt enable bias
quit
.endc
.end
