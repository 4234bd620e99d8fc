* varactor, 0.4 V peak a side at 2.4 GHz about 0.6 V, over VTUNE
@MODELS@
.include @NETLIST@

* VTUNE 0.0 V
VPv0 Pv0 0 sin(0.6 0.4 2.4e9)
VNv0 Nv0 0 sin(0.6 -0.4 2.4e9)
VTv0 Tv0 0 0.0
Xv0 Pv0 Nv0 Tv0 0 varactor

* VTUNE 0.1 V
VPv1 Pv1 0 sin(0.6 0.4 2.4e9)
VNv1 Nv1 0 sin(0.6 -0.4 2.4e9)
VTv1 Tv1 0 0.1
Xv1 Pv1 Nv1 Tv1 0 varactor

* VTUNE 0.2 V
VPv2 Pv2 0 sin(0.6 0.4 2.4e9)
VNv2 Nv2 0 sin(0.6 -0.4 2.4e9)
VTv2 Tv2 0 0.2
Xv2 Pv2 Nv2 Tv2 0 varactor

* VTUNE 0.3 V
VPv3 Pv3 0 sin(0.6 0.4 2.4e9)
VNv3 Nv3 0 sin(0.6 -0.4 2.4e9)
VTv3 Tv3 0 0.3
Xv3 Pv3 Nv3 Tv3 0 varactor

* VTUNE 0.4 V
VPv4 Pv4 0 sin(0.6 0.4 2.4e9)
VNv4 Nv4 0 sin(0.6 -0.4 2.4e9)
VTv4 Tv4 0 0.4
Xv4 Pv4 Nv4 Tv4 0 varactor

* VTUNE 0.5 V
VPv5 Pv5 0 sin(0.6 0.4 2.4e9)
VNv5 Nv5 0 sin(0.6 -0.4 2.4e9)
VTv5 Tv5 0 0.5
Xv5 Pv5 Nv5 Tv5 0 varactor

* VTUNE 0.6 V
VPv6 Pv6 0 sin(0.6 0.4 2.4e9)
VNv6 Nv6 0 sin(0.6 -0.4 2.4e9)
VTv6 Tv6 0 0.6
Xv6 Pv6 Nv6 Tv6 0 varactor

* VTUNE 0.7 V
VPv7 Pv7 0 sin(0.6 0.4 2.4e9)
VNv7 Nv7 0 sin(0.6 -0.4 2.4e9)
VTv7 Tv7 0 0.7
Xv7 Pv7 Nv7 Tv7 0 varactor

* VTUNE 0.8 V
VPv8 Pv8 0 sin(0.6 0.4 2.4e9)
VNv8 Nv8 0 sin(0.6 -0.4 2.4e9)
VTv8 Tv8 0 0.8
Xv8 Pv8 Nv8 Tv8 0 varactor

* VTUNE 0.9 V
VPv9 Pv9 0 sin(0.6 0.4 2.4e9)
VNv9 Nv9 0 sin(0.6 -0.4 2.4e9)
VTv9 Tv9 0 0.9
Xv9 Pv9 Nv9 Tv9 0 varactor

* VTUNE 1.0 V
VPv10 Pv10 0 sin(0.6 0.4 2.4e9)
VNv10 Nv10 0 sin(0.6 -0.4 2.4e9)
VTv10 Tv10 0 1.0
Xv10 Pv10 Nv10 Tv10 0 varactor

* VTUNE 1.1 V
VPv11 Pv11 0 sin(0.6 0.4 2.4e9)
VNv11 Nv11 0 sin(0.6 -0.4 2.4e9)
VTv11 Tv11 0 1.1
Xv11 Pv11 Nv11 Tv11 0 varactor

* VTUNE 1.2 V
VPv12 Pv12 0 sin(0.6 0.4 2.4e9)
VNv12 Nv12 0 sin(0.6 -0.4 2.4e9)
VTv12 Tv12 0 1.2
Xv12 Pv12 Nv12 Tv12 0 varactor

.control
set num_threads=1
* 12 cycles at a fixed 1 ps step
tran 1p 5n 0 1p
linearize
set wr_singlescale
wrdata currents.txt i(vpv0) i(vpv1) i(vpv2) i(vpv3) i(vpv4) i(vpv5) i(vpv6) i(vpv7) i(vpv8) i(vpv9) i(vpv10) i(vpv11) i(vpv12)
quit
.endc
.end
