pairs transient probe: pex netlists of the pairs and the extracted spiral, run from tests/cases/spiral after signoff run
.lib cornerMOSlv.lib mos_tt
.include ../../../build/model/inductor2.lib
.include ../../../build/signoff/lcvco/netlists/pair_n.spice
.include ../../../build/signoff/lcvco/netlists/pair_p.spice
.include ../../../build/signoff/lcvco/netlists/spiral.spice
Vdd vdd 0 1.2
Itail tail 0 1.5m
Xn outp outn tail 0 pair_n
Xp outp outn vdd pair_p
Xl outp outn 0 spiral
Cp outp 0 1p
Cn outn 0 1p
.ic v(outp)=0.61 v(outn)=0.59
.control
set num_threads=1
tran 10p 20n
meas tran vmax max v(outp) from=15n to=20n
.endc
.end
