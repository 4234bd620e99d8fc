* the same ports in another order
.subckt lcvco OUTN OUTP B3 B2 B1 B0 VTUNE EN VSS VDD
.ends lcvco
