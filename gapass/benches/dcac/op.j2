* op: VOUT and IQ at no load, VOUT at Imax, and VOUT over a load sweep 0 .. Imax
destroy all
alter iload dc=0
op
wrdata {{ o }}op_noload.txt v(vout) i(vvin)
destroy all
alter iload dc={{ imax }}
op
wrdata {{ o }}op_imax.txt v(vout) i(vvin)
destroy all
alter iload dc=0
dc iload 0 {{ imax }} {{ imax / dc_points }}
wrdata {{ o }}dc_load.txt v(vout)
alter iload dc=0
