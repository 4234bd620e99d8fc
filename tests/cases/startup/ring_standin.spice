* stand-in ring for the start-up bench's swing run: a tank whose saturating conductance gives an amplitude in
* proportion to 1 + 0.02 |code - 3| + 0.03 while VTUNE is low, least at code 3 with VTUNE high
.subckt ringvco vdd vss en vtune b0 b1 b2 b3 outp outn
L1 outp outn 32n
C1 outp outn 0.19p
R1 outp outn 4k
RP outp vss 10k
RN outn vss 10k
RS vdd vss 600
B1 outp outn I = -v(en, vss) / 1.2 * (2.5m * v(outp, outn) - 2.1e-2 / (1 + 0.02 * abs(8 * u(v(b3, vss) - 0.6) + 4 * u(v(b2, vss) - 0.6) + 2 * u(v(b1, vss) - 0.6) + u(v(b0, vss) - 0.6) - 3) + 0.03 * (1 - u(v(vtune, vss) - 0.6))) ** 2 * v(outp, outn) * v(outp, outn) * v(outp, outn))
.ends
