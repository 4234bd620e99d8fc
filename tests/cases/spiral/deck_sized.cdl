* deck study schematic: the starting geometry with sizes
.SUBCKT spiral LA LB VSS
L1 LA LB VSS inductor2 w=15u s=5u d=90u nr_r=4
.ENDS
