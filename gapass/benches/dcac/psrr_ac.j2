* psrr_ac: AC 1 on the VIN source at Imax, from {{ fmin }} Hz to the PSRR frequency, the sweep's
* last point (psrr_at_100k)
destroy all
alter iload dc={{ imax }}
alter vvin acmag=1
ac dec {{ ppd }} {{ fmin }} {{ fpsrr }}
wrdata {{ o }}psrr_sweep.txt v(vout)
{% if provide %}* readings of other benches at this operating point (Imax): its plot, kept by keepopinfo
setplot previous
{{ provide }}
{% endif %}alter vvin acmag=0
alter iload dc=0
