* line: VOUT over VIN {{ vin_max }} .. {{ vin_min }} V at Imax (.dc, downward: the sweep's first
* point at VIN min, Imax failed to converge on one extracted corner where .op there converged), and
* at the two ends by .op. reltol 1e-5 here (ngspice's default 1e-3 after): line regulation is the
* difference of two VOUTs that the loop holds within tens of uV, and at 1e-3 the sweep's end
* stopped 39 uV from the .op's at ff, res_typ, cap_wcs, -40 C (extracted); at 1e-5 and 1e-6 both
* agree to 1e-6 mV
destroy all
option reltol=1e-5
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
option reltol=1e-3
