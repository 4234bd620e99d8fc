* schematic of one switched leg of the bank with its bias resistor and driver
.subckt leg OUTP B VSS
XC OUTP SP cap_cmim w=9.5u l=9.5u
XS SP B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XR SP NB VSS rppd w=0.5u l=50u b=0
XI NB B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
