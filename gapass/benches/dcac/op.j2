* op: VOUT and IQ at no load and VOUT at Imax (each by an .op here, or at the operating point of
* another bench's .ac at that state in the same process: bench.corner_controls), and VOUT over a
* load sweep 0 .. Imax
{% if reads.get('noload') %}destroy all
alter iload dc=0
op
{{ reads['noload'] }}
{% endif %}{% if reads.get('imax') %}destroy all
alter iload dc={{ imax }}
op
{{ reads['imax'] }}
{% endif %}destroy all
alter iload dc=0
dc iload 0 {{ imax }} {{ imax / dc_points }}
wrdata {{ o }}dc_load.txt v(vout)
alter iload dc=0
