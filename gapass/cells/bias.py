"""Bias: a threshold-referenced self-biased current source with a start-up device.

BR (rhigh) sets the current: BN2 drives it from the PMOS diode BP until the voltage across it,
nbias = I * Rs, is the gate-source voltage at which BN1 sinks the mirrored current BP1 gives it
(BN1's drain na drives BN2's gate: more current lifts nbias, BN1 pulls na down, BN2 passes less;
negative feedback). So I ~ Vgs(BN1) / Rs. Why this and not a beta multiplier (I ~ n Vt ln K / Rs):
the rhigh falls 21 % from 27 to 125 C, which a PTAT numerator makes a 1.67x rise, 2.5x with
res_bcs and mos_ff (IQ 91.5 uA at the hot corner); BN1's Vgs falls with temperature about as fast
as the rhigh does: with BN1 at W/L 4 the current falls 17 % from 27 to 125 C at typical, and spans
0.67x (ff, res_wcs, -40 C) to 1.6x (ss/sf, res_bcs) of typical over the corner table (measured).
The EA's tail mirrors BN1 (gate nbias); its splitting sources mirror BP (gate pbias).
The start-up PMOS BS (source VIN, gate VOUT) lifts na while VOUT is low, so BN2 turns on and the
zero-current state cannot hold. It is long: at VOUT 0.9 V and VIN 1.32 V it still sees 0.42 V of
Vsg, and at L = 10 um it then adds ~25 nA to na's ~1.5 uA (a drawn BS from pbias to na, as in a
beta multiplier, shorted pbias to na whenever VOUT fell below pbias: at ss, -40 C, 1.08 V the
.op at Imax then found a second state with VOUT at -9.9 V). No ideal source: the block makes its
own bias from VIN.
CB (cap_cmim, na to VSS) compensates the cell's own loop (BN1 -> na -> BN2 -> Rs -> BN1): without
it the loop's pole pair sat at 74 MHz with damping 0.39-0.42 at every load, and showed at VOUT
through the EA tail (a Zout fit at ff, res_wcs, -40 C); 8 x 8 um makes na the dominant node (the
pair at 22-26 MHz, damping 0.73-0.84)."""
from ..netlist import Device
from .cap_unit import CapUnit
from . import rows


class Bias:
    # Matched groups (cells/rows.py): the PMOS mirror BP/BP1, adjacent in one orientation. BN1 is
    # the EA tail's reference: the EA draws it inside its tail's group (cells/ea.py, TAIL).
    GROUPS = (("BP", "BP1"),)

    def __init__(self, p):
        self.p = p

    def devices(self, vin, vss, vout, nbias, pbias, na="bias_na"):
        p = self.p
        nr, nf, pd, rs, su = p["nref"], p["nfb"], p["pdiode"], p["rs"], p["startup"]

        def mos(name, kind, nets, q):
            return Device(name, kind, nets, q["w"], q["l"], q["ng"], q.get("m", 1), role="bias")
        return [
            mos("BN1", "nmos", (na, nbias, vss, vss), nr),
            mos("BN2", "nmos", (pbias, na, nbias, vss), nf),
            mos("BP", "pmos", (pbias, pbias, vin, vin), pd),
            mos("BP1", "pmos", (na, pbias, vin, vin), pd),
            Device("BR", "rhigh", (nbias, vss, vss), rs["w"], rs["l"], role="bias"),
            mos("BS", "pmos", (na, vout, vin, vin), su),
        ] + CapUnit(p["cna"]).devices("CB", na, vss, "bias_cap")

    def layout(self, ly, devs):
        """The devices of devices() (as Ldo.devices() lists them, nets included) on their own, in
        one row inside guard rings (rows.guarded_row). The regulator draws them with the EA
        instead (ErrorAmp.layout: BN1 beside the tail it sets)."""
        names = {d.name for d in devs}
        return rows.guarded_row(ly, "bias", devs, [g for g in self.GROUPS if set(g) <= names])
