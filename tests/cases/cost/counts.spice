* two cells, the one counted second
.subckt pair_n OUTP OUTN TAIL VSS
XM1 OUTP OUTN TAIL VSS sg13_lv_nmos w=150u l=0.13u ng=30
XM2 OUTN OUTP TAIL VSS sg13_lv_nmos w=150u l=0.13u ng=30
C0 OUTP VSS 2e-15
.ends pair_n

.SUBCKT CAP_BANK OUTP OUTN B0 VDD VSS
* a comment line is not a device
XIN0 NB0 B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIP0 NB0 B0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCP0 OUTP SP0 cap_cmim w=9.5u l=9.5u
XRP0 SP0 NB0 VSS rppd w=0.5u l=66u b=0
c1 OUTP VSS 1e-15
C2 OUTN VSS 1e-15
C3 SP0 VSS 0.3e-15
.ENDS

XTOP OUTP OUTN B0 VDD VSS cap_bank
C9 OUTP 0 1e-12
