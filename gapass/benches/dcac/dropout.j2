* dropout: VOUT over a falling VIN sweep at Imax
destroy all
alter iload dc={{ imax }}
dc vvin {{ sweep_start }} {{ sweep_stop }} {{ sweep_step }}
wrdata {{ o }}dropout.txt v(vout)
alter vvin dc={{ vin }}
alter iload dc=0
