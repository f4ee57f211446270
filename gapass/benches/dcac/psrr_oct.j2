* psrr_oct: PSRR a second way: ripple from the source in series with VIN (magnitude {{ ac_mag }},
* phase {{ ac_phase }} deg, not a unit source), octave grid ending on the PSRR frequency, the worst
* point found by ngspice's meas on -20 log10 |v(vout)/v(vin)|
destroy all
alter iload dc={{ imax }}
alter vrip acmag={{ ac_mag }}
ac oct {{ ppo }} {{ fstart }} {{ fstop }}
* (a vector named att* would be read as meas's at= keyword)
let rej = -db(v(vout) / v(vin))
meas ac att_min min rej from={{ fstart }} to={{ fstop }}
meas ac att_max max rej from={{ fstart }} to={{ fstop }}
let f_last = real(frequency[length(frequency) - 1])
print att_min att_max f_last > {{ o }}psrr_oct.txt
alter vrip acmag=0
alter iload dc=0
