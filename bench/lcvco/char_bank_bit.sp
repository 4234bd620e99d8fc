* bank bits one at a time, on and off, differential admittance
@MODELS@
.include @BITS@

VDD vdd 0 @VDD@
VHI hi 0 @VDD@
VLO lo 0 0

* bit 0 on
VPb0on Pb0on 0 dc 0.6 ac 0.5
VNb0on Nb0on 0 dc 0.6 ac 0.5 180
Xb0on Pb0on Nb0on hi lo lo lo vdd 0 bank_bit0

* bit 0 off
VPb0off Pb0off 0 dc 0.6 ac 0.5
VNb0off Nb0off 0 dc 0.6 ac 0.5 180
Xb0off Pb0off Nb0off lo lo lo lo vdd 0 bank_bit0

* bit 1 on
VPb1on Pb1on 0 dc 0.6 ac 0.5
VNb1on Nb1on 0 dc 0.6 ac 0.5 180
Xb1on Pb1on Nb1on lo hi lo lo vdd 0 bank_bit1

* bit 1 off
VPb1off Pb1off 0 dc 0.6 ac 0.5
VNb1off Nb1off 0 dc 0.6 ac 0.5 180
Xb1off Pb1off Nb1off lo lo lo lo vdd 0 bank_bit1

* bit 2 on
VPb2on Pb2on 0 dc 0.6 ac 0.5
VNb2on Nb2on 0 dc 0.6 ac 0.5 180
Xb2on Pb2on Nb2on lo lo hi lo vdd 0 bank_bit2

* bit 2 off
VPb2off Pb2off 0 dc 0.6 ac 0.5
VNb2off Nb2off 0 dc 0.6 ac 0.5 180
Xb2off Pb2off Nb2off lo lo lo lo vdd 0 bank_bit2

* bit 3 on
VPb3on Pb3on 0 dc 0.6 ac 0.5
VNb3on Nb3on 0 dc 0.6 ac 0.5 180
Xb3on Pb3on Nb3on lo lo lo hi vdd 0 bank_bit3

* bit 3 off
VPb3off Pb3off 0 dc 0.6 ac 0.5
VNb3off Nb3off 0 dc 0.6 ac 0.5 180
Xb3off Pb3off Nb3off lo lo lo lo vdd 0 bank_bit3

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let re_b0on_0 = real(-i(vpb0on))
let im_b0on_0 = imag(-i(vpb0on))
print re_b0on_0 im_b0on_0
let re_b0off_0 = real(-i(vpb0off))
let im_b0off_0 = imag(-i(vpb0off))
print re_b0off_0 im_b0off_0
let re_b1on_0 = real(-i(vpb1on))
let im_b1on_0 = imag(-i(vpb1on))
print re_b1on_0 im_b1on_0
let re_b1off_0 = real(-i(vpb1off))
let im_b1off_0 = imag(-i(vpb1off))
print re_b1off_0 im_b1off_0
let re_b2on_0 = real(-i(vpb2on))
let im_b2on_0 = imag(-i(vpb2on))
print re_b2on_0 im_b2on_0
let re_b2off_0 = real(-i(vpb2off))
let im_b2off_0 = imag(-i(vpb2off))
print re_b2off_0 im_b2off_0
let re_b3on_0 = real(-i(vpb3on))
let im_b3on_0 = imag(-i(vpb3on))
print re_b3on_0 im_b3on_0
let re_b3off_0 = real(-i(vpb3off))
let im_b3off_0 = imag(-i(vpb3off))
print re_b3off_0 im_b3off_0
ac lin 1 2.7e9 2.7e9
let re_b0on_1 = real(-i(vpb0on))
let im_b0on_1 = imag(-i(vpb0on))
print re_b0on_1 im_b0on_1
let re_b0off_1 = real(-i(vpb0off))
let im_b0off_1 = imag(-i(vpb0off))
print re_b0off_1 im_b0off_1
let re_b1on_1 = real(-i(vpb1on))
let im_b1on_1 = imag(-i(vpb1on))
print re_b1on_1 im_b1on_1
let re_b1off_1 = real(-i(vpb1off))
let im_b1off_1 = imag(-i(vpb1off))
print re_b1off_1 im_b1off_1
let re_b2on_1 = real(-i(vpb2on))
let im_b2on_1 = imag(-i(vpb2on))
print re_b2on_1 im_b2on_1
let re_b2off_1 = real(-i(vpb2off))
let im_b2off_1 = imag(-i(vpb2off))
print re_b2off_1 im_b2off_1
let re_b3on_1 = real(-i(vpb3on))
let im_b3on_1 = imag(-i(vpb3on))
print re_b3on_1 im_b3on_1
let re_b3off_1 = real(-i(vpb3off))
let im_b3off_1 = imag(-i(vpb3off))
print re_b3off_1 im_b3off_1
quit
.endc
.end
