* a port that the abstract has no direction for
.subckt lcvco VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN VBIAS
.ends lcvco
