* line: VOUT over VIN {{ vin_min }} .. {{ vin_max }} V at Imax (.dc), and at the two ends by .op
destroy all
alter iload dc={{ imax }}
dc vvin {{ vin_min }} {{ vin_max }} {{ line_step }}
wrdata {{ o }}line.txt v(vout)
destroy all
alter vvin dc={{ vin_min }}
op
wrdata {{ o }}line_lo.txt v(vout)
destroy all
alter vvin dc={{ vin_max }}
op
wrdata {{ o }}line_hi.txt v(vout)
alter vvin dc={{ vin }}
alter iload dc=0
