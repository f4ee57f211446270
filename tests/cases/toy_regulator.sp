* toy regulator: a two-pole loop holding vout at vref. Error amplifier gm1 into R1 || C1 (pole p1),
* pass transconductor gm2 from that node into vout, load R2 || C2 (pole p2); negative feedback with
*   T(s) = gm1 R1 gm2 R2 / ((1 + s/p1)(1 + s/p2)),  p1 = 1/(R1 C1), p2 = 1/(R2 C2),
* closed-loop poles s^2 + (p1 + p2) s + p1 p2 (1 + T0) = 0, and
*   Zout = R2 (1 + s/p1) / ((1 + s/p1)(1 + s/p2) + T0)  (a zero at p1, far below the pair).
* tests/test_damping.py sets C1, C2 by .param and holds the same element values.
.param c1=23.8p c2=6.65p
Vref vref 0 DC 0
G1 ea 0 vout vref 1m
R1 ea 0 100k
C1 ea 0 {c1}
G2 0 vout ea 0 10m
R2 vout 0 1k
C2 vout 0 {c2}
Iload vout 0 DC 0
Izout 0 vout DC 0 AC 0
