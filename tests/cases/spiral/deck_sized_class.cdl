* deck study schematic: sizes, with the class name the deck gives its extraction
.SUBCKT spiral LA LB VSS
L1 LA LB VSS inductor w=15u s=5u d=90u nr_r=4
.ENDS
