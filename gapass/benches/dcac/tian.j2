* tian: Tian's two-injection loop gain at the same break, no load then Imax; T, |T| = 1, the phase
* there and the -180 deg crossing are computed by ngspice itself (let / meas): bench.tian_control
alter iload dc=0
{{ tian_noload }}
alter iload dc={{ iload }}
{{ tian_imax }}
alter iload dc=0
