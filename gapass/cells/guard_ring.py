"""Guard ring: a closed loop of body tap around a region, tied to the body's supply.

Two kinds. A substrate ring ("p"): p+ tap (Activ, pSD, Cont, Metal1) tied to VSS, around a whole
analog block: it collects the substrate current the block's neighbours (the pass array switching
the load current, the caps' bottom plates) inject, and holds the block's substrate at VSS. An
N-well ring ("n"): n+ tap (Activ, Cont, Metal1, no pSD) inside one NWell that covers the ring and
all it encloses, tied to VIN, around a group of PMOS: it holds that well at VIN all round.

Netlist: none. The ring is a plain tap like the devices' own body taps (cells/draw.py, _tap): no
ptap1/ntap1 PCell, so the kit's LVS extracts no device for it; its Metal1 is simply the body net,
which the devices' taps already tie to the same supply. devices() says so: an empty list.

Layout from parameters: the region to enclose, the ring's width and its clearance to that region.
Activ and Metal1 only (and pSD / NWell): the tiler's Metal3 drops and its Metal2/Metal4 trunks
cross it freely, so every pin inside stays routable. Its ties are ordinary pins (net, x, pad) on
the ring's Metal1, one on the left and one on the right side: those columns hold nothing but the
ring, so the tiler's drops from them may go up or down (layout._columns)."""
from dataclasses import dataclass

from . import draw
from .draw import Rect, box

NW_ENC = 0.31      # NWell beyond the n+ ring's Activ (NW.e 0.24 for an NWell tie; 0.31 as NW.c)
PSD_ENC = 0.03     # pSD beyond the p+ ring's Activ (pSD.c1)
CONT_ENC = 0.17    # Activ (and Metal1) beyond the ring's contacts: (0.5 - 0.16) / 2, >= Cnt.c 0.07
PAD_H = 0.6        # the tie pins' pads along the side


def _snap_out(r):
    """r grown to the 5 nm grid."""
    g = draw.GRID
    f = lambda v, up: (int(-(-v // g)) if up else int(v // g)) * g
    return Rect(round(f(r.x1 + 1e-9, False), 3), round(f(r.y1 + 1e-9, False), 3),
                round(f(r.x2 - 1e-9, True), 3), round(f(r.y2 - 1e-9, True), 3))


@dataclass
class GuardRing:
    kind: str            # "p": substrate ring (p+ tap); "n": N-well ring (n+ tap in NWell)
    net: str             # the net it ties to (VSS for "p", VIN for "n")
    width: float = 0.5   # ring Activ/Metal1 width (one column of contacts)
    clear: float = 0.6   # from the enclosed region to the ring's inner edge

    def __post_init__(self):
        if self.kind not in ("p", "n"):
            raise ValueError(f"a guard ring is 'p' (substrate) or 'n' (N-well), not {self.kind!r}")
        if self.width < 0.16 + 2 * 0.07:
            raise ValueError(f"a guard ring {self.width} um wide holds no contact (Cnt.a + 2 Cnt.c)")

    def devices(self):
        """None: a plain tap is no device for LVS (see the module docstring)."""
        return []

    def outset(self):
        """How far the ring's outermost layer (NWell for "n", pSD for "p") lies outside `inner`."""
        return self.clear + self.width + (NW_ENC if self.kind == "n" else PSD_ENC)

    def layout(self, ly, name, inner, tap_at=0.5):
        """The ring around Rect `inner` (the region it encloses, keep-out of everything inside).
        Returns a Block: the cell, two pins of `net` (left and right side, at the fraction tap_at
        of the side's height), the NWell rectangle for "n" (it covers the ring and `inner`),
        no devices; marks: "ring" the ring's outer Activ edge, "outer" its outermost layer."""
        cell = ly.create_cell(name)
        o = _snap_out(inner.grown(self.clear + self.width))
        w = self.width
        sides = {"bottom": Rect(o.x1, o.y1, o.x2, o.y1 + w), "top": Rect(o.x1, o.y2 - w, o.x2, o.y2),
                 "left": Rect(o.x1, o.y1, o.x1 + w, o.y2), "right": Rect(o.x2 - w, o.y1, o.x2, o.y2)}
        for r in sides.values():
            box(cell, "Activ", r)
            box(cell, "Metal1", r)
            if self.kind == "p":
                box(cell, "pSD", r.grown(PSD_ENC))
        e = CONT_ENC
        for s in ("bottom", "top"):      # full length; the sides' contacts between them
            r = sides[s]
            draw.cut_array(cell, "Cont", Rect(r.x1 + e, r.y1 + e, r.x2 - e, r.y2 - e), draw.CONT, draw.CONT_SP)
        for s in ("left", "right"):
            r = sides[s]
            draw.cut_array(cell, "Cont", Rect(r.x1 + e, o.y1 + w + 0.1, r.x2 - e, o.y2 - w - 0.1),
                           draw.CONT, draw.CONT_SP)
        nwell = []
        outer = o.grown(PSD_ENC)
        if self.kind == "n":
            outer = box(cell, "NWell", o.grown(NW_ENC))
            nwell.append(outer)
        yc = o.y1 + w + PAD_H / 2 + tap_at * (o.h - 2 * w - PAD_H)
        yc = round(yc / draw.GRID) * draw.GRID
        pins = []
        for s in ("left", "right"):
            r = sides[s]
            pad = Rect(r.x1, yc - PAD_H / 2, r.x2, yc + PAD_H / 2)
            pins.append(draw.Pin(self.net, r.cx, "Metal1", pad, w))
        return draw.Block(cell, pins, nwell, devices=self.devices(), marks={"ring": o, "outer": outer})
