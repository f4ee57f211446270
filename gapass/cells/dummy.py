"""Dummy: a kit device tied off, drawn at the edge of a matched array so the outermost working
device sees the same neighbours (etch, implant, stress, well proximity) as the inner ones.

The dummy is in the schematic of record as the kit's own device with every terminal on one net
(a MOS: drain, gate, source and body on its body net, so it is off and carries nothing; a rhigh:
both ends and the substrate on VSS); in simulation it adds only its junction and gate capacitance
to that net.

LVS: the kit's KLayout deck drops a device whose terminals are all on one net from the layout's
netlist only (its RF-MOS model mapping, rule_decks/rfmos_model_mapping.lvs, calls purge_devices on
the extracted netlist, not on the schematic), so such a dummy is reported missing from the layout.
A rhigh dummy that LVS must match therefore keeps its second end on a net of its own (`end`): one
end and the substrate on the tie net, the other end connected to nothing else; it still carries no
current and its body sits at the tie net's potential through itself."""
from ..netlist import Device
from . import draw


class Dummy:
    def __init__(self, kind, p):
        if kind not in ("nmos", "pmos", "rhigh"):
            raise ValueError(f"a dummy is an nmos, pmos or rhigh, not {kind}")
        self.kind = kind
        self.w, self.l = float(p["w"]), float(p["l"])
        self.ng = int(p.get("ng", 1))

    def devices(self, name, net, role, sd=None, end=None):
        """sd: the net of a MOS dummy's drain and source when they are not `net`; end: a rhigh
        dummy's second end, `net` by default (see the module's note on LVS: the kit's extraction
        drops a device whose terminals are all one net, so a MOS dummy keeps its gate and body on
        `net` and drain = source on another, and is off)."""
        if self.kind == "rhigh":
            if sd is not None:
                raise ValueError("sd applies to a MOS dummy only")
            return [Device(name, "rhigh", (net, end or net, net), self.w, self.l, role=role)]
        if end is not None:
            raise ValueError("end applies to a rhigh dummy only")
        return [Device(name, self.kind, (sd or net, net, sd or net, net), self.w, self.l, self.ng, role=role)]

    def layout(self, ly, name, net, role, ext=draw.EXT, supply_w=0.5, sd=None, end=None):
        """A MOS dummy: draw.mos(tie=True) (one pin, the rail), or with sd draw.mos(tie="gate")
        (pins: the rail, net; the S/D strap, sd). A rhigh dummy: the PCell upright, its pads
        (Metal1) given as pins, the top one of `net`, the bottom one of `end` (or `net`); the caller
        ties them."""
        (dev,) = self.devices(name, net, role, sd, end)
        if self.kind == "rhigh":
            sub, lo, hi = draw.rhigh(ly, dev.w, dev.l, name=name.lower())
            return draw.Block(sub, [draw.Pin(dev.nets[1], lo.cx, "Metal1", lo),
                                    draw.Pin(dev.nets[0], hi.cx, "Metal1", hi)], devices=[dev])
        blk = draw.mos(ly, self.kind, dev.w, dev.l, dev.ng, dev.nets, name=name.lower(), ext=ext,
                       supply_w=supply_w, tie="gate" if sd else True)
        blk.devices = [dev]
        return blk
