* no .subckt lcvco, only the core
.subckt lcvco_core OUTP OUTN VTUNE EN B0 B1 B2 B3 VDD VSS
.ends lcvco_core
