"""Error amplifier: current-mirror OTA with current splitting, after the EA of the reference paper
("Design of Low Voltage Low Dropout Regulator", section CIRCUIT REALIZATION AND SIMULATION RESULTS).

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
from . import rows
from .dummy import Dummy

# Matched groups (cells/rows.py): device names in placement order, left to right, a name once per
# unit it is drawn as (a unit: one finger, or one of m copies), every unit in one orientation.
# EAD*: tied-off dummies (cells/dummy.py) of their neighbour's unit, in devices() like any device.
# The input pair is common-centroid: its offset is VOUT's largest mismatch term (design.yaml), and
# its 20 um fingers are the row's tallest. The mirrors are adjacent, not interdigitated: at a few
# um apart a linear gradient is far below their Pelgrom mismatch, and interdigitating them
# (A B B A, ng 2) made the row ~30 um longer, which cost the extracted view ~2 deg of no-load PM in
# the wiring of ea_x, fb and the gate (the extracted PM `make` reads; 2026-12-17, date of the commit
# that wrote it, 236822b).
GROUPS = (
    # input pair B A A B, one finger a unit (ng 2 each): EA1 (the x side, ea_x the heavier net)
    # in the middle, nearer the PMOS; a dummy each end
    ("EAD1", "EA2", "EA1", "EA1", "EA2", "EAD2"),
    ("EA3", "EA5"),                        # x diode and its mirror
    ("EA4", "EA6"),                        # y diode and its mirror
    ("EA7", "EA8"),                        # pull-down mirror (EA8 2 % narrower on purpose)
    ("EAS1", "EAS2"),                      # splitting sources, m 2 each (one 2-finger device)
    ("EA7C", "EA8C"),                      # the pull-down's cascodes
    ("EAB1", "EAB2"),                      # EA5C's diode stack (in series: no ratio to hold)
)
# The tail (7 copies of BN1's 4/1) around its reference BN1, the bias cell's device, drawn with
# the EA (layout()). 7 + 1 units in a row cannot share a centroid: BN1 sits 4/7 of a unit pitch
# off the tail's (~2 um). A dummy each end. Without the bias's devices: the tail alone.
TAIL = ("EAD3", "EAT", "EAT", "EAT", "BN1", "EAT", "EAT", "EAT", "EAT", "EAD4")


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
        devs = [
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
        return devs + self.dummies(devs, vin, vss)

    @staticmethod
    def dummies(devs, vin, vss):
        """The EAD* of GROUPS and TAIL: each a Dummy (gate and body on its neighbour's body net,
        drain and source on the other supply) with the geometry of its neighbour's unit (finger
        width w/ng, its fingers a unit, L)."""
        by_name = {d.name: d for d in devs}
        out = []
        for seq in GROUPS + (TAIL,):
            for k, n in enumerate(seq):
                if not n.startswith("EAD"):
                    continue
                nb = by_name[seq[k + 1] if k == 0 else seq[k - 1]]
                f = nb.ng * nb.m // seq.count(nb.name)
                q = {"w": nb.w / nb.ng * f, "l": nb.l, "ng": f}
                out += Dummy(nb.kind, q).devices(n, nb.nets[3], "ea", vin if nb.kind == "nmos" else vss)
        return out

    @staticmethod
    def groups(devs):
        """The matched groups of GROUPS and TAIL for the devices `devs`: the tail with BN1 when
        the bias's devices are there, the tail alone with its dummies when not."""
        from .bias import Bias
        names = {d.name for d in devs}
        tail = TAIL if "BN1" in names else tuple(n for n in TAIL if n != "BN1")
        return [g for g in GROUPS + (tail,) + Bias.GROUPS if set(g) <= names]

    def layout(self, ly, devs):
        """The devices given (the EA's of devices() as Ldo.devices() lists them, nets included;
        the regulator adds the bias cell's and Rz) in one row inside guard rings
        (rows.guarded_row): the matched groups of groups() (EAT around BN1 when the bias is
        there) and every other device on its own; NMOS and resistors on one side, the PMOS under
        one NWell inside an N-well ring, a substrate ring round it all. Generic: any count, size
        or m."""
        return rows.guarded_row(ly, "ea", devs, self.groups(devs))
