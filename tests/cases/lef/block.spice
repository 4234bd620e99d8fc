* lcvco's ports for the abstract's tests, split over a continuation line
.subckt lcvco_core OUTP OUTN VTUNE EN B0 B1 B2 B3 VDD VSS
.ends lcvco_core

.subckt lcvco VDD VSS EN VTUNE B0 B1
+ B2 B3 OUTP OUTN
Xcore OUTP OUTN VTUNE EN B0 B1 B2 B3 VDD VSS lcvco_core
.ends lcvco
