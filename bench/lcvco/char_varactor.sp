* varactor, differential admittance over VTUNE, gates at 0.6 V
@MODELS@
.include @NETLIST@

* VTUNE 0.0 V
VPv0 Pv0 0 dc 0.6 ac 0.5
VNv0 Nv0 0 dc 0.6 ac 0.5 180
VTv0 Tv0 0 0.0
Xv0 Pv0 Nv0 Tv0 0 varactor

* VTUNE 0.1 V
VPv1 Pv1 0 dc 0.6 ac 0.5
VNv1 Nv1 0 dc 0.6 ac 0.5 180
VTv1 Tv1 0 0.1
Xv1 Pv1 Nv1 Tv1 0 varactor

* VTUNE 0.2 V
VPv2 Pv2 0 dc 0.6 ac 0.5
VNv2 Nv2 0 dc 0.6 ac 0.5 180
VTv2 Tv2 0 0.2
Xv2 Pv2 Nv2 Tv2 0 varactor

* VTUNE 0.3 V
VPv3 Pv3 0 dc 0.6 ac 0.5
VNv3 Nv3 0 dc 0.6 ac 0.5 180
VTv3 Tv3 0 0.3
Xv3 Pv3 Nv3 Tv3 0 varactor

* VTUNE 0.4 V
VPv4 Pv4 0 dc 0.6 ac 0.5
VNv4 Nv4 0 dc 0.6 ac 0.5 180
VTv4 Tv4 0 0.4
Xv4 Pv4 Nv4 Tv4 0 varactor

* VTUNE 0.5 V
VPv5 Pv5 0 dc 0.6 ac 0.5
VNv5 Nv5 0 dc 0.6 ac 0.5 180
VTv5 Tv5 0 0.5
Xv5 Pv5 Nv5 Tv5 0 varactor

* VTUNE 0.6 V
VPv6 Pv6 0 dc 0.6 ac 0.5
VNv6 Nv6 0 dc 0.6 ac 0.5 180
VTv6 Tv6 0 0.6
Xv6 Pv6 Nv6 Tv6 0 varactor

* VTUNE 0.7 V
VPv7 Pv7 0 dc 0.6 ac 0.5
VNv7 Nv7 0 dc 0.6 ac 0.5 180
VTv7 Tv7 0 0.7
Xv7 Pv7 Nv7 Tv7 0 varactor

* VTUNE 0.8 V
VPv8 Pv8 0 dc 0.6 ac 0.5
VNv8 Nv8 0 dc 0.6 ac 0.5 180
VTv8 Tv8 0 0.8
Xv8 Pv8 Nv8 Tv8 0 varactor

* VTUNE 0.9 V
VPv9 Pv9 0 dc 0.6 ac 0.5
VNv9 Nv9 0 dc 0.6 ac 0.5 180
VTv9 Tv9 0 0.9
Xv9 Pv9 Nv9 Tv9 0 varactor

* VTUNE 1.0 V
VPv10 Pv10 0 dc 0.6 ac 0.5
VNv10 Nv10 0 dc 0.6 ac 0.5 180
VTv10 Tv10 0 1.0
Xv10 Pv10 Nv10 Tv10 0 varactor

* VTUNE 1.1 V
VPv11 Pv11 0 dc 0.6 ac 0.5
VNv11 Nv11 0 dc 0.6 ac 0.5 180
VTv11 Tv11 0 1.1
Xv11 Pv11 Nv11 Tv11 0 varactor

* VTUNE 1.2 V
VPv12 Pv12 0 dc 0.6 ac 0.5
VNv12 Nv12 0 dc 0.6 ac 0.5 180
VTv12 Tv12 0 1.2
Xv12 Pv12 Nv12 Tv12 0 varactor

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let re_v0_0 = real(-i(vpv0))
let im_v0_0 = imag(-i(vpv0))
print re_v0_0 im_v0_0
let re_v1_0 = real(-i(vpv1))
let im_v1_0 = imag(-i(vpv1))
print re_v1_0 im_v1_0
let re_v2_0 = real(-i(vpv2))
let im_v2_0 = imag(-i(vpv2))
print re_v2_0 im_v2_0
let re_v3_0 = real(-i(vpv3))
let im_v3_0 = imag(-i(vpv3))
print re_v3_0 im_v3_0
let re_v4_0 = real(-i(vpv4))
let im_v4_0 = imag(-i(vpv4))
print re_v4_0 im_v4_0
let re_v5_0 = real(-i(vpv5))
let im_v5_0 = imag(-i(vpv5))
print re_v5_0 im_v5_0
let re_v6_0 = real(-i(vpv6))
let im_v6_0 = imag(-i(vpv6))
print re_v6_0 im_v6_0
let re_v7_0 = real(-i(vpv7))
let im_v7_0 = imag(-i(vpv7))
print re_v7_0 im_v7_0
let re_v8_0 = real(-i(vpv8))
let im_v8_0 = imag(-i(vpv8))
print re_v8_0 im_v8_0
let re_v9_0 = real(-i(vpv9))
let im_v9_0 = imag(-i(vpv9))
print re_v9_0 im_v9_0
let re_v10_0 = real(-i(vpv10))
let im_v10_0 = imag(-i(vpv10))
print re_v10_0 im_v10_0
let re_v11_0 = real(-i(vpv11))
let im_v11_0 = imag(-i(vpv11))
print re_v11_0 im_v11_0
let re_v12_0 = real(-i(vpv12))
let im_v12_0 = imag(-i(vpv12))
print re_v12_0 im_v12_0
quit
.endc
.end
