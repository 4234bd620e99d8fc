* inductor2 stand-in for LVS of the spiral cell, not the spiral model
.subckt inductor2 LA LB SUB w=15u s=5u d=90u nr_r=4
L1 LA LB 3.4n
.ends
