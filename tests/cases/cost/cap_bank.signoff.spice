* cap_bank, signoff extraction
.subckt cap_bank OUTP OUTN B0 B1 B2 B3 VDD VSS
XIN0 NB0 B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIP0 NB0 B0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCP0 OUTP SP0 cap_cmim w=9.5u l=9.5u
XS0 SP0 B0 SN0 VSS sg13_lv_nmos w=32u l=0.13u ng=8
C0 OUTP VSS 1.1e-15
Rfloat0 n7 0 1e15
.ends
