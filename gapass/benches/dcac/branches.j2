* branches: IQ a second way, the sum of the currents of every terminal the block ties to VIN, at
* the no-load operating point (an .op here, or the one the op bench's VIN current is read at:
* bench.corner_controls)
{% if reads.get('noload') %}destroy all
alter iload dc=0
op
{{ reads['noload'] }}
{% endif %}
