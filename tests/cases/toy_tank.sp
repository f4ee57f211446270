* toy output impedance: a parallel tank with a lossy inductor, (Rl + sL) || R || 1/(sC), between
* vout and ground (Rl gives the flat low-frequency floor a regulator's load regulation gives).
* Its pole pair: s^2 LC + s (L/R + Rl C) + (1 + Rl/R) = 0. tests/test_damping.py sets R by
* .param and holds the same element values.
.param rpar=42
L1 vout nl 100n
Rl nl 0 0.5
R1 vout 0 {rpar}
C1 vout 0 158p
Iload vout 0 DC 0
Izout 0 vout DC 0 AC 0
