* stand-in oscillator for the start-up bench's tests: an ideal tank and a negative conductance that saturates
* @GAIN@ is the negative conductance in S, an expression that may change with time
.subckt lcvco vdd vss en vtune b0 b1 b2 b3 outp outn
L1 outp outn 3.2n
C1 outp outn 1.9p
R1 outp outn 400
RP outp vss 10k
RN outn vss 10k
RS vdd vss 600
B1 outp outn I = -v(en, vss) / 1.2 * ((@GAIN@) * v(outp, outn) - 4.15e-4 * v(outp, outn) * v(outp, outn) * v(outp, outn))
.ends
