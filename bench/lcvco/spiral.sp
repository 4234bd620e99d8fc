spiral bench: one-port impedance from LA with LB grounded
* the extracted spiral, its shunt branches included, is fed from port 1
Xdut la 0 0 spiral
Vin la 0 dc 0 ac 1

.control
set num_threads=1
ac lin 201 0.1e9 10.1e9
let zin = -1/i(vin)
wrdata zin.txt real(zin) imag(zin)
.endc
.end
