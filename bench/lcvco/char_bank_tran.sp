* cap_bank at codes 0 and 15 under a 0.4 V peak swing a side at 2.4 GHz about 0.6 V
@MODELS@
.include @NETLIST@

VDD vdd 0 @VDD@
VHI hi 0 @VDD@
VLO lo 0 0

* code 0
VPc0 Pc0 0 sin(0.6 0.4 2.4e9)
VNc0 Nc0 0 sin(0.6 -0.4 2.4e9)
Xc0 Pc0 Nc0 lo lo lo lo vdd 0 cap_bank

* code 15
VPc15 Pc15 0 sin(0.6 0.4 2.4e9)
VNc15 Nc15 0 sin(0.6 -0.4 2.4e9)
Xc15 Pc15 Nc15 hi hi hi hi vdd 0 cap_bank

.control
set num_threads=1
* 12 cycles at a fixed 1 ps step
tran 1p 5n 0 1p
linearize
set wr_singlescale
wrdata currents.txt i(vpc0) i(vpc15)
quit
.endc
.end
