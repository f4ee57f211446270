{% include 'header.sp.j2' %}
* every .ac also keeps its operating point as a plot ("AC Operating Point", just before the .ac's
* own): readings at that state are written from it (bench.corner_controls) instead of solving it
* again by an .op
.option keepopinfo
* One circuit for every DC/AC bench, so that one ngspice process can run them all, corner after
* corner. At DC and with every AC magnitude 0 it is the plain bench: Vrip (ripple, in series with
* VIN), the Vbr sources (one per VIN terminal: IQ by branch), Vprobe / Iinj (the EA-to-pass
* break: brk_ea = EA output devices, brk_p = pass gates with the Miller branch) and Izout (AC
* current into VOUT: output impedance) are 0 V and 0 A.
Vvin vin0 0 DC {{ vin }} AC 0
Vrip vin vin0 DC 0 AC 0 {{ ac_phase }}
{% for node in branch_nodes %}Vbr{{ loop.index }} vin {{ node }} DC 0
{% endfor %}Iload vout 0 DC 0
Vprobe brk_p brk_ea DC 0 AC 0
Iinj 0 brk_p DC 0 AC 0
Izout 0 vout DC 0 AC 0
.control
set wr_vecnames
set wr_singlescale
set numdgt = 12
{% for step in steps %}{{ step }}
{% endfor %}.endc
.end
