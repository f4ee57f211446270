{% include 'header.sp.j2' %}
* damping a second way: at each load a small load step ({{ step_frac * 100 }} % of Imax, {{ rise }} s edge) that
* ends at that load; gapass.damping fits the ring-down of VOUT after the edge
Vvin vin 0 DC {{ vin }}
{{ ring }}
.end
