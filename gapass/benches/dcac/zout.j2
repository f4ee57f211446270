* zout: closed-loop output impedance, a unit AC current into VOUT (Izout) at each load; gapass.damping
* fits it by a rational function and reads the damping of its pole pairs
alter izout acmag=1
{% for tag, iload in loads %}destroy all
alter iload dc={{ iload }}
ac dec {{ ppd }} {{ fmin }} {{ fmax }}
wrdata {{ o }}zout_{{ tag }}.txt v(vout)
{% endfor %}alter izout acmag=0
alter iload dc=0
