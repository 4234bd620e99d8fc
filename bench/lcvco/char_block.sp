* lcvco or its core at one code and VTUNE, kicked as EN rises
@MODELS@
@INCLUDES@

VDD vdd 0 @VDD@
VEN en 0 pulse(0 @VDD@ @EN@ 100p 100p 1 2)
VTUNE vtune 0 @VTUNE@
VB0 b0 0 @B0@
VB1 b1 0 @B1@
VB2 b2 0 @B2@
VB3 b3 0 @B3@
@DUT@
CLP outp 0 20f
CLN outn 0 20f
IKICK outn outp pulse(0 @KICK@ @KICK_AT@ 10p 10p 80p 1)

.control
set num_threads=1
set wr_singlescale
tran 10p @STOP@ 0 10p
wrdata wave.txt v(outp) v(outn) i(vdd) v(en)
quit
.endc
.end
