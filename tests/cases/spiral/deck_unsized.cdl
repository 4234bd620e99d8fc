* deck study schematic: inductor2 with no sizes
.SUBCKT spiral LA LB VSS
L1 LA LB VSS inductor2
.ENDS
