* LC VCO
.subckt lcvco VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN
.ends
.subckt lcvco VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN
.ends
