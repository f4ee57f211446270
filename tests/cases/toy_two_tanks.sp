* toy output impedance with two pole pairs and a plateau: in series from vout to ground, a tank
* near 8 MHz (L2 || R2 || C2; pair s^2 L2 C2 + s L2/R2 + 1 = 0), the lossy tank of toy_tank.sp near
* 40 MHz, and Rs || Ls (a real pole: |Zout| levels off at Rs above ~100 MHz, as a regulator's does
* at Imax). Impedances in series: Zout's poles are the union of the parts'. tests/test_damping.py
* holds the same element values.
.param rpar=42 r2=36 rs=1m
L2 vout na 1u
R2 vout na {r2}
C2 vout na 396p
L1 na nl 100n
Rl nl nb 0.5
R1 na nb {rpar}
C1 na nb 158p
Ls nb 0 56n
Rs nb 0 {rs}
Iload vout 0 DC 0
Izout 0 vout DC 0 AC 0
