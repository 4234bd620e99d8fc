* schematic of one bank unit with its switch and bias
.subckt unit OUTP OUTN B NB VSS
XCP OUTP SP cap_cmim w=9.5u l=9.5u
XCN OUTN SN cap_cmim w=9.5u l=9.5u
XS SP B SN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRP SP NB VSS rppd w=0.5u l=22u b=0
XRN SN NB VSS rppd w=0.5u l=22u b=0
.ends
