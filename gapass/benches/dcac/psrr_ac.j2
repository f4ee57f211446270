* psrr_ac: AC 1 on the VIN source at Imax, from {{ fmin }} Hz to the PSRR frequency, and that point
destroy all
alter iload dc={{ imax }}
alter vvin acmag=1
ac dec {{ ppd }} {{ fmin }} {{ fpsrr }}
wrdata {{ o }}psrr_sweep.txt v(vout)
destroy all
ac lin 1 {{ fpsrr }} {{ fpsrr }}
wrdata {{ o }}psrr_point.txt v(vout)
alter vvin acmag=0
alter iload dc=0
