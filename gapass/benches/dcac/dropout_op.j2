* dropout_op: bisection on .op points (no .dc sweep): VIN where VOUT has fallen {{ fall_pct }} % below
* VOUT at VIN {{ vin_nom }} V, at Imax; the last .op points on either side are written out
destroy all
alter iload dc={{ imax }}
alter vvin dc={{ vin_nom }}
op
let vref0 = v(vout)
let thr0 = vref0 * {{ 1 - fall_pct / 100 }}
set thr = "$&thr0"
* (read vref0 while its plot is the current one)
set vo_hi = "$&vref0"
print vref0 > {{ o }}dropout_op.txt
set hi = {{ vin_nom }}
set lo = {{ vin_low }}
alter vvin dc = $lo
op
let vlow = v(vout)
print vlow >> {{ o }}dropout_op.txt
set vo_lo = "$&vlow"
repeat {{ iterations }}
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vvin dc = $mid
  op
  let vo = v(vout)
  if vo < $thr
    set lo = "$mid"
    set vo_lo = "$&vo"
  else
    set hi = "$mid"
    set vo_hi = "$&vo"
  end
end
let vin_x = $lo
let vout_x = $vo_lo
let vin_h = $hi
let vout_h = $vo_hi
print vin_x vout_x vin_h vout_h >> {{ o }}dropout_op.txt
alter vvin dc={{ vin }}
alter iload dc=0
