* schematic of one bias resistor
.subckt bias P N VSS
XR P N VSS rppd w=0.5u l=30u b=0
.ends
