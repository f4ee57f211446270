* line: VOUT over VIN {{ vin_max }} .. {{ vin_min }} V at Imax (.dc, downward: the sweep's first
* point at VIN min, Imax failed to converge on one extracted corner where .op there converged), and
* at the two ends by .op
destroy all
alter iload dc={{ imax }}
dc vvin {{ vin_max }} {{ vin_min }} -{{ line_step }}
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
