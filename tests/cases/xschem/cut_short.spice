* LC VCO
.subckt lcvco VDD VSS EN VTUNE B0 B1 B2 B3 OUTP OUTN
XCORE OUTP OUTN VTUNE EN B0 B1 B2 B3 VDD VSS lcvco_core
