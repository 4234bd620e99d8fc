* cross-coupled pairs, differential admittance at the tank common mode
@MODELS@
.include @PAIR_N@
.include @PAIR_P@

VDD vdd 0 @VDD@
ITAIL tail 0 dc 1.5m
VPpair Ppair 0 dc 0.6 ac 0.5
VNpair Npair 0 dc 0.6 ac 0.5 180
XN Ppair Npair tail 0 pair_n
XP Ppair Npair vdd pair_p

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let re_pair_0 = real(-i(vppair))
let im_pair_0 = imag(-i(vppair))
print re_pair_0 im_pair_0
quit
.endc
.end
