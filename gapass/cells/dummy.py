"""Dummy: a kit device tied off, drawn at the edge of a matched array so the outermost working
device sees the same neighbours (etch, implant, stress, well proximity) as the inner ones.

The dummy is in the schematic of record as the kit's own device with every terminal on one net
(a MOS: drain, gate, source and body on its body net, so it is off and carries nothing; a rhigh:
both ends and the substrate on VSS), so LVS matches it device for device; in simulation it adds
only its junction and gate capacitance to that net."""
from ..netlist import Device
from . import draw


class Dummy:
    def __init__(self, kind, p):
        if kind not in ("nmos", "pmos", "rhigh"):
            raise ValueError(f"a dummy is an nmos, pmos or rhigh, not {kind}")
        self.kind = kind
        self.w, self.l = float(p["w"]), float(p["l"])
        self.ng = int(p.get("ng", 1))

    def devices(self, name, net, role, sd=None):
        """sd: the net of a MOS dummy's drain and source when they are not `net` (the kit's LVS
        extraction drops a MOS whose four terminals are one net; a dummy with its gate and body on
        `net` and drain = source on another is off and stays)."""
        if self.kind == "rhigh":
            return [Device(name, "rhigh", (net, net, net), self.w, self.l, role=role)]
        return [Device(name, self.kind, (sd or net, net, sd or net, net), self.w, self.l, self.ng, role=role)]

    def layout(self, ly, name, net, role, ext=draw.EXT, supply_w=0.5, sd=None):
        """A MOS dummy: draw.mos(tie=True) (one pin, the rail), or with sd draw.mos(tie="gate")
        (pins: the rail, net; the S/D strap, sd). A rhigh dummy: the PCell upright, both pads
        (Metal1) given as pins of `net`; the caller ties them."""
        (dev,) = self.devices(name, net, role, sd)
        if self.kind == "rhigh":
            sub, lo, hi = draw.rhigh(ly, dev.w, dev.l, name=name.lower())
            return draw.Block(sub, [draw.Pin(net, lo.cx, "Metal1", lo), draw.Pin(net, hi.cx, "Metal1", hi)],
                              devices=[dev])
        blk = draw.mos(ly, self.kind, dev.w, dev.l, dev.ng, dev.nets, name=name.lower(), ext=ext,
                       supply_w=supply_w, tie="gate" if sd else True)
        blk.devices = [dev]
        return blk
