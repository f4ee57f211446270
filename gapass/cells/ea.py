"""Error amplifier: current-mirror OTA with current splitting, after the reference paper's EA.

NMOS input pair (VREF on the X side, FB on the Y side) into PMOS diodes at X and Y. PMOS splitting
sources in parallel with the diodes take most of the pair's current, so the diodes and the output
branch carry about a quarter of it: the output resistance rises, the transconductance stays the
pair's (gain boost by current splitting). Y mirrors straight to the output (pull-up); X mirrors
through a PMOS cascode and a wide-swing cascoded NMOS mirror (pull-down, its cascode bias from a
resistor in the diode branch). The output swings to within a cascode's saturation of VSS and to
VIN: full-swing drive of the pass gate; its PMOS pull-up is referred to VIN, so the gate follows
VIN ripple.

Why the x side's mirror output EA5 is cascoded (EA5C), and why only it: the pull-up EA6's drain is
the gate, which follows VIN, so EA6's Vsd holds whatever VIN does; EA5's drain sat on the NMOS
mirror's input, referred to VSS, so its Vsd took all of VIN and its current grew with it (gds5 VIN):
an EA offset that moved with VIN, which set PSRR at DC at the hot, low-VIN corners (41-42 dB there,
measured), and a systematic offset of its own (EA5's Vsd 0.4-1.0 V against EA3's 0.28-0.4 V: EA5
3-4 % above EA3; VOUT +2.2 mV at typical). EA5C holds EA5's drain one diode below VIN: its gate
ea_cb hangs two PMOS diodes (EAB1, EAB2, same geometry, the second's body at VIN like EA5C's) below
VIN, fed by a small NMOS sink EABN from nbias, so EA5's Vsd = Vsg(EAB1) + Vsg(EAB2) - Vsg(EA5C)
~ Vsg(EA3), the x diode's own (the two body effects cancel). The pull-up EA6 cannot be cascoded:
it must take the gate to within 0.14 V of VIN at no load at the hot fast corner."""
from ..netlist import Device
from . import draw


class ErrorAmp:
    def __init__(self, p):
        self.p = p

    def devices(self, vin, vss, fb, vref, out, nbias, pbias):
        p = self.p
        i, t, d, m, sp = p["input_pair"], p["tail"], p["pdiode"], p["pmirror"], p["split"]
        n, no, c, r = p["nmirror"], p["nmirror_out"], p["ncascode"], p["casc_r"]
        pc, pb, pk = p["pcascode"], p["pcasc_bias"], p["pcasc_sink"]
        x, y, z, zb, zc, oc, tail = "ea_x", "ea_y", "ea_z", "ea_zb", "ea_zc", "ea_oc", "ea_tail"
        xm, c1, cb = "ea_m", "ea_c1", "ea_cb"

        def mos(name, kind, nets, q):
            return Device(name, kind, nets, q["w"], q["l"], q["ng"], q.get("m", 1), role="ea")
        return [
            mos("EA1", "nmos", (x, vref, tail, vss), i),
            mos("EA2", "nmos", (y, fb, tail, vss), i),
            mos("EAT", "nmos", (tail, nbias, vss, vss), t),
            mos("EA3", "pmos", (x, x, vin, vin), d),
            mos("EA4", "pmos", (y, y, vin, vin), d),
            mos("EAS1", "pmos", (x, pbias, vin, vin), sp),
            mos("EAS2", "pmos", (y, pbias, vin, vin), sp),
            mos("EA5", "pmos", (xm, x, vin, vin), m),
            mos("EA5C", "pmos", (z, cb, xm, vin), pc),
            mos("EAB1", "pmos", (c1, c1, vin, vin), pb),
            mos("EAB2", "pmos", (cb, cb, c1, vin), pb),
            mos("EABN", "nmos", (cb, nbias, vss, vss), pk),
            mos("EA6", "pmos", (out, y, vin, vin), m),
            Device("EAR", "rhigh", (z, zb, vss), r["w"], r["l"], role="ea"),
            mos("EA7C", "nmos", (zb, z, zc, vss), c),
            mos("EA7", "nmos", (zc, zb, vss, vss), n),
            mos("EA8C", "nmos", (out, z, oc, vss), c),
            mos("EA8", "nmos", (oc, zb, vss, vss), no),
        ]

    def layout(self, ly, devs):
        """The devices of devices() (as Ldo.devices() lists them, nets included) in one row, drawn
        by draw.device_row: NMOS, then the resistor turned horizontal, then the PMOS under one
        NWell (at the right end, towards the pass row). Generic: any count, size or m."""
        return draw.device_row(ly, "ea", devs)
