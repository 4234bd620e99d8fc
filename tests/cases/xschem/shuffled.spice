* two cells, the block's ports on two cards and out of the usual order
.subckt helper A B
R1 A B 1k
.ends

.subckt lcvco OUTN VSS EN VTUNE B0 B1
+ B2 B3 VDD OUTP scale=1
XH OUTP OUTN helper
.ends
