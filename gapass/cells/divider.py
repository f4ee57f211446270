"""Divider: the feedback divider VOUT - T1 - ... - fb - B1 - ... - VSS of identical straight rhigh
segments (cells/divider_segment.py), drawn in one row in common-centroid order with a dummy segment
(cells/dummy.py) at each end, wired inside the cell.

Built from design.yaml's `divider` dict: segment {w, l}, n_top, n_bottom. VOUT = VREF (n_top +
n_bottom) / n_bottom.

Layout (x to the right, y up; y = 0 the bottom of the resistor bodies), for 4 + 4:

      [VOUT][VSS]                [fb]      pin row: Metal2 pads at the cell's top edge
     ---------------------------------     top tracks (Metal2), left-edge packed
     |   |   |   |   |   |   |   |   |     top pads, Metal1 stubs up to the tracks
    D1  T1  B4  B3  T2  B2  T3  T4  B1  D2  segments upright (the PCell, b=0: LVS lengths exact)
         |   |   |   |   |   |   |   |     bottom pads, Metal1 stubs down to the tracks
     ---------------------------------     bottom tracks (Metal2)

The chain alternates its ends: segment k of the chain has its first net on the top pad when k is
even, so the two pads of every inner net face one side and join on a Metal2 track there (a
vertical Metal1 stub from each pad to the track, Via1 on it), however far apart the order puts
them. A net that leaves the cell gets a Metal2 pin pad in the pin row, at the cell's top edge,
above one of its top pads, or on a Metal1 riser beside the row when it has none (fb for an odd
n_top, VSS for an odd total). Each dummy has one end on the VSS track (the side the chain's VSS
end faces) and the other end open (see devices()). Metal3 and above are left to the tiler."""
import itertools
import math

import klayout.db as db

from .divider_segment import DividerSegment
from .dummy import Dummy
from . import draw
from .draw import Rect, box, um

SPACE = 1.1        # between segment outlines (implant/SalBlock/EXTBlock spaces)
STUB = 0.32        # Metal1 stub width: Via1 0.19 plus 0.065 each side
TRACK = 0.32       # Metal2 track height: Via1 plus its margins
TRACK_GAP = 0.30   # between tracks (>= M2.b 0.21)
END_GAP = 1.0      # between two tracks on one level, end to end
PAD_GAP = 0.30     # from the outermost pad to the first track
PIN_W, PIN_H = 0.8, 0.5   # Metal2 pin pads (the tiler's drop is 0.5 wide)
RISER_GAP = 0.6    # from the row's outline to the first riser column
RISER_PITCH = 1.0  # between riser columns
EXHAUSTIVE = 200000   # orders searched exhaustively up to this many arrangements


def cc_order(n_top, n_bottom):
    """The segments' order in the row: a string of 'T' and 'B', n_top + n_bottom long, whose top
    and bottom centroids both sit at the row's centre (linear gradients cancel in the ratio).

    Among all such orders it takes the one whose mean squared distance from the centre is closest
    for the two kinds (quadratic gradients), then the one with the fewest equal neighbours, then the
    first in 'T' < 'B' order: for 4 + 4, T B B T B T T B (the Thue-Morse sequence, which cancels both).
    Beyond EXHAUSTIVE arrangements it builds a mirror-symmetric order (centred by symmetry) instead.
    Both counts odd: no order is centred (the positions' offsets from the centre are odd multiples of
    1/2, and an odd number of them never sums to 0): ValueError."""
    nt, nb = int(n_top), int(n_bottom)
    if nt < 1 or nb < 1:
        raise ValueError(f"divider: n_top and n_bottom must be at least 1, not {nt}, {nb}")
    if nt % 2 and nb % 2:
        raise ValueError(f"divider: no row order of {nt} top and {nb} bottom segments is common-centroid "
                         f"(both counts odd); make one of them even (e.g. double both at half the length)")
    n = nt + nb
    pos = [2 * k - (n - 1) for k in range(n)]          # twice the offset from the centre: integers
    if math.comb(n, nt) <= EXHAUSTIVE:
        best = None
        for tops in itertools.combinations(range(n), nt):
            if sum(pos[k] for k in tops):
                continue
            ts = set(tops)
            seq = "".join("T" if k in ts else "B" for k in range(n))
            m2t = sum(pos[k] ** 2 for k in tops)
            m2b = sum(p * p for p in pos) - m2t
            key = (abs(m2t * nb - m2b * nt), sum(a == b for a, b in zip(seq, seq[1:])),
                   seq.replace("T", "0").replace("B", "1"))
            if best is None or key < best[0]:
                best = (key, seq)
        return best[1]
    # Mirror-symmetric: slots filled in pairs from the ends inwards, each pair to the kind furthest
    # behind its share; an odd row's middle slot to the odd count.
    seq = [None] * n
    left = {"T": nt, "B": nb}
    if n % 2:
        odd = "T" if nt % 2 else "B"
        seq[n // 2] = odd
        left[odd] -= 1
    for i in range(n // 2):
        k = max(("T", "B"), key=lambda c: (left[c] / (nt if c == "T" else nb), c == "T"))
        seq[i] = seq[n - 1 - i] = k
        left[k] -= 2
    return "".join(seq)


class Divider:
    def __init__(self, p, top="VOUT", tap="fb", bottom="VSS"):
        self.p = p
        self.seg = DividerSegment(p["segment"])
        self.nt, self.nb = int(p["n_top"]), int(p["n_bottom"])
        self.top, self.tap, self.bottom = top, tap, bottom
        self.dummy = Dummy("rhigh", p["segment"])

    def chain(self):
        """Chain order: [(name, a, b)] from the top net to the bottom net."""
        nets = [self.top] + [f"div_t{k}" for k in range(1, self.nt)] + [self.tap] + \
            [f"div_b{k}" for k in range(1, self.nb)] + [self.bottom]
        names = [f"DT{k + 1}" for k in range(self.nt)] + [f"DB{k + 1}" for k in range(self.nb)]
        return [(nm, nets[k], nets[k + 1]) for k, nm in enumerate(names)]

    def devices(self):
        """The chain's segments (role "divider", substrate on the bottom net), then the dummies DD1,
        DD2: one end and the substrate on the bottom net, the other end on a net of its own
        (div_dd1, div_dd2) that nothing else touches. With both ends on the bottom net the kit's
        LVS drops them from the layout's netlist only (cells/dummy.py) and reports them missing."""
        devs = []
        for name, a, b in self.chain():
            devs += self.seg.devices(name, a, b, self.bottom)
        for k in (1, 2):
            devs += self.dummy.devices(f"DD{k}", self.bottom, "divider", end=f"div_dd{k}")
        return devs

    def order(self):
        """The row left to right: device names, dummies at both ends. The top segments take the T
        slots of cc_order left to right and the bottom ones the B slots in whichever direction puts
        the last top segment nearest the first bottom one (the shortest wiring at the fb joint)."""
        seq = cc_order(self.nt, self.nb)
        ts = [k for k, c in enumerate(seq) if c == "T"]
        bs = [k for k, c in enumerate(seq) if c == "B"]
        bs = min((bs, bs[::-1]), key=lambda b: (abs(ts[-1] - b[0]), b != bs))
        slots = [None] * len(seq)
        for k, s in enumerate(ts):
            slots[s] = f"DT{k + 1}"
        for k, s in enumerate(bs):
            slots[s] = f"DB{k + 1}"
        return ["DD1"] + slots + ["DD2"]

    def layout(self, ly, stretch=None):
        """The divider's Block: pins VOUT, fb, VSS (Metal2 pads at the top edge), devices every
        segment and dummy. stretch {device name: factor}: that segment drawn `factor` times its
        length, the schematic keeping its own (a fault hook)."""
        stretch = dict(stretch or {})
        devs = {d.name: d for d in self.devices()}
        unknown = set(stretch) - set(devs)
        if unknown:
            raise ValueError(f"divider: no segment {sorted(unknown)} to stretch")
        cell = ly.create_cell("divider")
        order = self.order()

        # Which net each pad carries: chain segment k has its net a on top when k is even, so both
        # pads of an inner net face one side. The bottom net's end of the chain faces vss_side; each
        # dummy's tied end faces it too (it joins the same track), its open end the other way.
        chain = self.chain()
        sides = {name: ((a, b) if k % 2 == 0 else (b, a)) for k, (name, a, b) in enumerate(chain)}
        vss_side = "top" if (len(chain) - 1) % 2 else "bot"
        for name in ("DD1", "DD2"):
            tie, end = devs[name].nets[0], devs[name].nets[1]
            sides[name] = (tie, end) if vss_side == "top" else (end, tie)

        # Segments and dummies upright side by side, each as the PCell (b=0).
        pads, outline, pitch = [], None, None      # pads: (net, side, Rect)
        for slot, name in enumerate(order):
            d = devs[name]
            sub, lo, hi = self.seg.layout(ly, name, *d.nets, stretch=stretch.get(name, 1.0))
            bb = sub.dbbox()
            if pitch is None:
                pitch = bb.width() + SPACE
            x = slot * pitch - bb.left
            cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Point(um(x), 0))))
            pads += [(sides[name][0], "top", hi.moved(x, 0)), (sides[name][1], "bot", lo.moved(x, 0))]
            r = Rect(bb.left + x, bb.bottom, bb.right + x, bb.top)
            outline = r if outline is None else Rect(min(outline.x1, r.x1), min(outline.y1, r.y1),
                                                     max(outline.x2, r.x2), max(outline.y2, r.y2))
        top_y = max(p.y2 for _, s, p in pads if s == "top")
        bot_y = min(p.y1 for _, s, p in pads if s == "bot")

        # Connection points per side, {side: {net: [x]}}: a stub at each pad's centre (open dummy
        # ends get none).
        open_ends = {devs[n].nets[1] for n in ("DD1", "DD2")}
        pts = {"top": {}, "bot": {}}
        stubs = []                                   # (net, side, pad)
        for net, side, p in pads:
            if net not in open_ends:
                pts[side].setdefault(net, []).append(p.cx)
                stubs.append((net, side, p))

        # Pins of the nets that leave: above the top pad nearest the row's centre, or on a Metal1
        # riser beside the row (the nearer end) when the net has no top pad.
        exits = [self.top, self.tap, self.bottom]
        pin_at, risers = {}, []
        mid = (outline.x1 + outline.x2) / 2
        for net in exits:
            xs = pts["top"].get(net)
            if xs:
                pin_at[net] = min(xs, key=lambda x: (abs(x - mid), x))
                continue
            xs = pts["bot"][net]
            left = (min(xs) - outline.x1) <= (outline.x2 - max(xs))
            k = sum(1 for r in risers if r[2] == left)
            x = outline.x1 - RISER_GAP - k * RISER_PITCH if left else outline.x2 + RISER_GAP + k * RISER_PITCH
            risers.append((net, x, left))
            xs.append(x)
            pin_at[net] = x

        # Tracks per side: nets with two or more points there, packed by the left-edge algorithm,
        # the first level PAD_GAP from the outermost pad.
        tracks = {}
        levels_top = 0
        for side in ("top", "bot"):
            spans = {n: (min(xs) - STUB / 2, max(xs) + STUB / 2) for n, xs in pts[side].items() if len(xs) > 1}
            levels, ends = [], []
            for net in sorted(spans, key=lambda n: (spans[n][0], n)):
                for i, e in enumerate(ends):
                    if e + END_GAP <= spans[net][0]:
                        levels[i].append(net)
                        ends[i] = spans[net][1]
                        break
                else:
                    levels.append([net])
                    ends.append(spans[net][1])
            for i, lev in enumerate(levels):
                off = PAD_GAP + i * (TRACK + TRACK_GAP)
                y = (top_y + off, top_y + off + TRACK) if side == "top" else (bot_y - off - TRACK, bot_y - off)
                for net in lev:
                    tracks[(side, net)] = y
                    box(cell, "Metal2", Rect(spans[net][0], y[0], spans[net][1], y[1]))
            if side == "top":
                levels_top = len(levels)
        pin_y1 = top_y + PAD_GAP + levels_top * (TRACK + TRACK_GAP)
        pin_y2 = pin_y1 + PIN_H

        def via(x, y1, y2):
            c = (y1 + y2) / 2
            box(cell, "Via1", Rect(x - draw.VIA / 2, c - draw.VIA / 2, x + draw.VIA / 2, c + draw.VIA / 2))

        # Stubs (Metal1) from each pad to its track, Via1 there; the pin's stub on to the pin row.
        for net, side, p in stubs:
            ends = []
            t = tracks.get((side, net))
            if t:
                ends.append(t)
                via(p.cx, *t)
            if side == "top" and pin_at.get(net) == p.cx:
                ends.append((pin_y1, pin_y2))
            if not ends:
                raise RuntimeError(f"divider: the pad of {net} at x={p.cx:.2f} joins nothing")
            if side == "top":
                box(cell, "Metal1", Rect(p.cx - STUB / 2, p.y1, p.cx + STUB / 2, max(e[1] for e in ends)))
            else:
                box(cell, "Metal1", Rect(p.cx - STUB / 2, min(e[0] for e in ends), p.cx + STUB / 2, p.y2))
        for net, x, _left in risers:
            t = tracks[("bot", net)]
            box(cell, "Metal1", Rect(x - STUB / 2, t[0], x + STUB / 2, pin_y2))
            via(x, *t)

        # Pin pads (Metal2) in the pin row at the top edge, Via1 from the stub or riser below.
        pins = []
        for net in exits:
            x = pin_at[net]
            pad = box(cell, "Metal2", Rect(x - PIN_W / 2, pin_y1, x + PIN_W / 2, pin_y2))
            via(x, pin_y1, pin_y2)
            pins.append(draw.Pin(net, x, "Metal2", pad))
        return draw.Block(cell, pins, devices=list(devs.values()))
