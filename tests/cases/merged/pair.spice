* schematic of a small cross-coupled pair
.subckt pair OUTP OUTN TAIL VSS
XM1 OUTP OUTN TAIL VSS sg13_lv_nmos w=15u l=0.13u ng=3
XM2 OUTN OUTP TAIL VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends
