* cap_bank, differential admittance at codes 0, 1, 2, 4, 8 and 15
@MODELS@
.include @NETLIST@

VDD vdd 0 @VDD@
VHI hi 0 @VDD@
VLO lo 0 0

* code 0
VPc0 Pc0 0 dc 0.6 ac 0.5
VNc0 Nc0 0 dc 0.6 ac 0.5 180
Xc0 Pc0 Nc0 lo lo lo lo vdd 0 cap_bank

* code 1
VPc1 Pc1 0 dc 0.6 ac 0.5
VNc1 Nc1 0 dc 0.6 ac 0.5 180
Xc1 Pc1 Nc1 hi lo lo lo vdd 0 cap_bank

* code 2
VPc2 Pc2 0 dc 0.6 ac 0.5
VNc2 Nc2 0 dc 0.6 ac 0.5 180
Xc2 Pc2 Nc2 lo hi lo lo vdd 0 cap_bank

* code 4
VPc4 Pc4 0 dc 0.6 ac 0.5
VNc4 Nc4 0 dc 0.6 ac 0.5 180
Xc4 Pc4 Nc4 lo lo hi lo vdd 0 cap_bank

* code 8
VPc8 Pc8 0 dc 0.6 ac 0.5
VNc8 Nc8 0 dc 0.6 ac 0.5 180
Xc8 Pc8 Nc8 lo lo lo hi vdd 0 cap_bank

* code 15
VPc15 Pc15 0 dc 0.6 ac 0.5
VNc15 Nc15 0 dc 0.6 ac 0.5 180
Xc15 Pc15 Nc15 hi hi hi hi vdd 0 cap_bank

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let re_c0_0 = real(-i(vpc0))
let im_c0_0 = imag(-i(vpc0))
print re_c0_0 im_c0_0
let re_c1_0 = real(-i(vpc1))
let im_c1_0 = imag(-i(vpc1))
print re_c1_0 im_c1_0
let re_c2_0 = real(-i(vpc2))
let im_c2_0 = imag(-i(vpc2))
print re_c2_0 im_c2_0
let re_c4_0 = real(-i(vpc4))
let im_c4_0 = imag(-i(vpc4))
print re_c4_0 im_c4_0
let re_c8_0 = real(-i(vpc8))
let im_c8_0 = imag(-i(vpc8))
print re_c8_0 im_c8_0
let re_c15_0 = real(-i(vpc15))
let im_c15_0 = imag(-i(vpc15))
print re_c15_0 im_c15_0
ac lin 1 2.7e9 2.7e9
let re_c0_1 = real(-i(vpc0))
let im_c0_1 = imag(-i(vpc0))
print re_c0_1 im_c0_1
let re_c1_1 = real(-i(vpc1))
let im_c1_1 = imag(-i(vpc1))
print re_c1_1 im_c1_1
let re_c2_1 = real(-i(vpc2))
let im_c2_1 = imag(-i(vpc2))
print re_c2_1 im_c2_1
let re_c4_1 = real(-i(vpc4))
let im_c4_1 = imag(-i(vpc4))
print re_c4_1 im_c4_1
let re_c8_1 = real(-i(vpc8))
let im_c8_1 = imag(-i(vpc8))
print re_c8_1 im_c8_1
let re_c15_1 = real(-i(vpc15))
let im_c15_1 = imag(-i(vpc15))
print re_c15_1 im_c15_1
quit
.endc
.end
