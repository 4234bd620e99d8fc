* Stand-in oscillator with lcvco's ports: an ideal LC tank, a 4-bit switched bank, a one-step varactor and a limited negative conductance
.subckt lcvco vdd vss en vtune b0 b1 b2 b3 outp outn
L1 outp outn {standin_l}
C1 outp outn {standin_c}
R1 outp outn 1k
RP outp vss 10k
RN outn vss 10k

* bank, binary weighted
S0 outp u0 b0 vss bit
CU0 u0 outn {standin_cu}
S1 outp u1 b1 vss bit
CU1 u1 outn {2 * standin_cu}
S2 outp u2 b2 vss bit
CU2 u2 outn {4 * standin_cu}
S3 outp u3 b3 vss bit
CU3 u3 outn {8 * standin_cu}

* varactor, in while VTUNE is low
SV outp uv vss vtune low
CV uv outn {standin_cv}

BG outp outn i = -{standin_g} * 0.1 * tanh(v(outp, outn) / 0.1)
.model bit sw vt=0.6 vh=0 ron=1 roff=1t
.model low sw vt=-0.6 vh=0 ron=1 roff=1t
.ends
