"""Top assembly of the regulator: a tiler and channel router over the leaf cells, generic over
Ldo.devices() (which blocks, which nets and how many pins all come from the netlist).

Floorplan (x to the right, y up):

    ----- top channel: Metal2 trunks, packed into tracks   [ caps, right of the row ]
    [divider][bias][EA][pass unit x N][Rz]                 one row, bodies on y = 0
    ----- bottom channel: Metal2 trunks, packed into tracks

Blocks come from the device roles: the divider segments as a serpentine, every other rhigh of a
role with no cell of its own (Rz) as an upright segment, the bias and EA devices as rows of
draw.device_row, the pass units, and every cmim as a cap unit right of the row, above the top
channel. Each leaf cell gives pins (net, x, pad); every pin gets a vertical Metal3 drop from its
pad to a Metal2 trunk of its net, with vias at both ends. Leaf cells keep Metal3 and the channels
free, so the router only has to keep drops of different nets apart:
- a pin with a pin of another net above it in its column can only go down, one with a pin below
  it only up; the others may go either way;
- a net gets a trunk in the channel its pins must reach, both if it has pins that must go each
  way (then one of its free pins, or a riser left of the row, joins the two trunks); a net whose
  pins may all go either way takes the channel most of its pins face;
- trunks are packed into tracks (left-edge algorithm); the supply ports get wide trunks on the
  outermost tracks (VIN/VOUT carry the load current).
The router checks the Metal3 drops before writing anything.

Pins VIN, VOUT, VREF, VSS are text on Metal2 (10/25, where the kit's LVS reads port names) plus a
Metal2 pin box on their trunks: at the divider's taps for the nets it senses (VOUT, VSS: the
regulation point, so the load current's drop along the trunk is inside the loop), else at the left
end, where every port trunk starts."""
import argparse
import itertools
import sys
from pathlib import Path

import klayout.db as db

from .cells import draw
from .cells.draw import Rect, box, via_array, um
from .cells.pass_unit import PassUnit
from .cells.ea import ErrorAmp
from .cells.bias import Bias
from .cells.divider_segment import DividerSegment
from .cells.cap_unit import CapUnit
from .design import SpecError
from .kit import KitError
from .ldo import Ldo
from .netlist import PINS

FAULTS = ("metal_spacing", "gs_short", "divider_long")

# Metal2 trunk widths (um) of the supply ports; every other net 0.5. Up to 2 mA: 4 um of Metal2
# is far beyond ~1 mA/um.
WIDE = {"VIN": 4.0, "VOUT": 4.0, "VSS": 3.0}
LOAD_NETS = ("VIN", "VOUT")   # wide only where the load current flows
NARROW_PORT = 0.5
NARROW = 0.32        # signal trunks: Via3 (0.19) plus its 0.06 margins; less C than 0.5
SIGNAL_METAL = "Metal4"   # signal trunks two metals higher than Metal2: about half the area C to substrate
TRUNK_GAP = 0.3      # >= M2.e 0.24 (lines wider than 0.39 um)
WIDE_GAP = 0.6       # beside the supply trunks
END_GAP = 1.0        # between two trunks on one track, end to end
TRUNK_EXT = 0.3      # a trunk runs this far past its outermost drops
CLEAR = 1.0          # from the row outline to the first trunk
BLOCK_GAP = 3.0      # between blocks in the row
PASS_GAP = 0.6       # between pass units (their rails/straps already run 1.3 um out)
DIV_SPACE = 1.1      # between divider segment outlines (implant/SalBlock/EXTBlock spaces)
RISER_PITCH = 1.0    # riser columns left of the row
WELL_MERGE = 3.0     # NWells closer than this merge (NMOS/resistors keep >= 2.5 + their width)
M3_SPACE = 0.24      # M3.e: drops wider than 0.39 um
FAULT_SHIFT = 0.10   # metal_spacing: trunk moved this much towards its neighbour (gap 0.3 -> 0.2)


class _Row:
    """Blocks placed left to right; pins, NWells and drawn devices collected in top coordinates."""

    def __init__(self, top):
        self.top, self.x = top, 0.0
        self.pins, self.wells, self.drawn = [], [], []

    def add(self, blk, gap=BLOCK_GAP, dy=0.0, insert=True, mirror=False):
        """Place blk at the cursor (mirrored left-right if asked); returns its pins, moved."""
        bb = blk.cell.dbbox()
        if mirror:
            dx = self.x + bb.right
            t = db.Trans(db.Trans.M90, db.Point(um(dx), um(dy)))
            flip = lambda r: Rect(dx - r.x2, r.y1 + dy, dx - r.x1, r.y2 + dy)
            pins = [draw.Pin(q.net, dx - q.x, q.layer, flip(q.pad), q.width) for q in blk.pins]
            self.wells += [flip(w) for w in blk.nwell]
            self.x = dx - bb.left + gap
        else:
            dx = self.x - bb.left
            t = db.Trans(db.Point(um(dx), um(dy)))
            pins = [q.moved(dx, dy) for q in blk.pins]
            self.wells += [w.moved(dx, dy) for w in blk.nwell]
            self.x = dx + bb.right + gap
        if insert:
            self.top.insert(db.CellInstArray(blk.cell.cell_index(), t))
        self.drawn += blk.devices
        return dx, pins


def _row_plan(blocks, weights, tail=()):
    """Order (and left-right mirroring of the mirrorable blocks) with the least weighted wiring:
    each net's span over its pins, the cap units (tail) in some order right of the row (they sit
    above the top channel there). blocks: [(Block, mirrorable)]. Exhaustive over the few top-level
    blocks and caps. Returns ([(Block, mirrored)], [cap Block in order])."""
    def info(blk):
        bb = blk.cell.dbbox()
        return bb.left, bb.right, [(q.net, q.x) for q in blk.pins]
    binfo = [info(b) for b, _ in blocks]
    tinfo = [info(b) for b in tail]
    best = None
    for perm in itertools.permutations(range(len(blocks))):
        flips = [(False, True) if blocks[i][1] else (False,) for i in perm]
        for mir in itertools.product(*flips):
            x, span = 0.0, {}

            def put(inf, m):
                nonlocal x
                left, right, pins = inf
                for net, px in pins:
                    xx = x + right - px if m else x - left + px
                    a, b = span.get(net, (xx, xx))
                    span[net] = (min(a, xx), max(b, xx))
                x += right - left + BLOCK_GAP
            for i, m in zip(perm, mir):
                put(binfo[i], m)
            row_span, row_x = dict(span), x
            for tperm in itertools.permutations(range(len(tail))):
                span, x = dict(row_span), row_x
                for j in tperm:
                    put(tinfo[j], False)
                cost = sum(weights.get(n, 1.0) * (b - a) for n, (a, b) in span.items())
                if best is None or cost < best[0] - 1e-9:
                    best = (cost, perm, mir, tperm)
    return [(blocks[i][0], m) for i, m in zip(best[1], best[2])], [tail[j] for j in best[3]]


def _trunk_metal(net):
    """Ports on Metal2 (their labels are Metal2 text, which LVS reads), signals on SIGNAL_METAL."""
    return "Metal2" if net in PINS else SIGNAL_METAL


def _columns(pins):
    """Indices of pins that cannot go up / down: a pin of another net sits in their column."""
    no_up, no_down = set(), set()
    for i, a in enumerate(pins):
        for b in pins:
            if a.net == b.net or abs(a.x - b.x) >= (a.width + b.width) / 2 + M3_SPACE:
                continue
            if abs(a.pad.cy - b.pad.cy) < 1e-6:
                raise RuntimeError(f"pins {a.net} and {b.net} at x={a.x:.3f} sit on one another")
            (no_up if b.pad.cy > a.pad.cy else no_down).add(i)
    return no_up, no_down


def _pack(spans, widths):
    """Tracks of a channel, from the row outwards: [[net, ...], ...]. Narrow trunks packed by the
    left-edge algorithm; each wide trunk on a track of its own outside them, narrowest first."""
    tracks, ends = [], []
    for net in sorted((n for n in spans if widths[n] <= 1.0), key=lambda n: (spans[n][0], n)):
        x1, x2 = spans[net]
        for k, end in enumerate(ends):
            if end + END_GAP <= x1:
                tracks[k].append(net)
                ends[k] = x2
                break
        else:
            tracks.append([net])
            ends.append(x2)
    for net in sorted((n for n in spans if widths[n] > 1.0), key=lambda n: (widths[n], n)):
        tracks.append([net])
    return tracks


def _stack(tracks, widths, y_start, upward):
    """{net: (y1, y2)} of the trunks, tracks stacked away from the row from y_start."""
    out, y, prev_w = {}, y_start, None
    for tr in tracks:
        w = max(widths[n] for n in tr)
        if prev_w is not None:
            y += (WIDE_GAP if max(w, prev_w) > 1 else TRUNK_GAP) * (1 if upward else -1)
        for n in tr:
            out[n] = (y, y + widths[n]) if upward else (y - widths[n], y)
        y = y + w if upward else y - w
        prev_w = w
    return out, y


def _check_drops(drops):
    """Drops of different nets must keep the Metal3 space; a collision is a tiler bug, not DRC's."""
    for i, (na, a) in enumerate(drops):
        for nb, b in drops[i + 1:]:
            if na != nb and a.x1 < b.x2 + M3_SPACE and b.x1 < a.x2 + M3_SPACE \
                    and a.y1 < b.y2 + M3_SPACE and b.y1 < a.y2 + M3_SPACE:
                raise RuntimeError(f"Metal3 drops of {na} {a} and {nb} {b} collide")


def _pin_pad(top, pin):
    """Vias from the pin's pad up to Metal3 under the drop; returns the pad region used."""
    half = pin.width / 2
    reg = pin.pad.clip_x(pin.x - half, pin.x + half)
    if pin.layer == "Metal1":
        # Metal1 grown only where the pad is too small for Via1 plus endcaps (resistor pads);
        # the Metal2 pad at least 0.4 x 0.4 um (M2.d minimum area).
        reg = Rect(min(reg.x1, reg.cx - 0.155), min(reg.y1, reg.cy - 0.155),
                   max(reg.x2, reg.cx + 0.155), max(reg.y2, reg.cy + 0.155))
        box(top, "Metal1", reg)
        via_array(top, "Metal1", reg)
        box(top, "Metal2", Rect(min(reg.x1, reg.cx - 0.2), min(reg.y1, reg.cy - 0.2),
                                max(reg.x2, reg.cx + 0.2), max(reg.y2, reg.cy + 0.2)))
    if pin.layer in ("Metal1", "Metal2"):
        via_array(top, "Metal2", reg)
    return reg


def build(size, fault=None):
    """The layout in memory: (klayout Layout, top cell)."""
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault '{fault}'; known: {', '.join(FAULTS)}")
    ldo = Ldo(size)
    p = ldo.p
    schematic = ldo.devices()
    role = lambda r: [d for d in schematic if d.role == r]
    ly = draw.new_layout()
    top = ly.create_cell(ldo.name)
    row = _Row(top)
    pins, blocks, sense = [], [], {}

    # Divider: its segments as a serpentine; pins only on the nets that leave it.
    div = role("divider")
    if div:
        seg = DividerSegment(p["divider"]["segment"])
        long_one = div[min(1, len(div) - 1)].name if fault == "divider_long" else None
        dcell = ly.create_cell("divider")
        segs = []
        for d in div:
            sub, lo, hi = seg.layout(ly, d.name, *d.nets, stretch=1.2 if d.name == long_one else 1.0)
            segs.append((sub, lo, hi, d.nets[0], d.nets[1]))
        pitch = max(s[0].dbbox().width() for s in segs) + DIV_SPACE
        pads = draw.serpentine(dcell, segs, pitch)
        outside = {n for d in schematic if d.role != "divider" for n in d.nets} | set(PINS)
        dpins = [draw.Pin(n, r[0].cx, "Metal1", r[0]) for n, r in pads.items() if n in outside]
        blocks.append((draw.Block(dcell, dpins, devices=div), True))

    # Bias and EA: rows of their devices.
    blocks.append((Bias(p["bias"]).layout(ly, role("bias")), True))
    blocks.append((ErrorAmp(p["ea"]).layout(ly, role("ea")), True))

    # Pass units: one cell, placed N times in an array cell.
    pass_devs = role("pass")
    unit = PassUnit(p["pass_unit"])
    ublk = unit.layout(ly, 1, *pass_devs[0].nets)
    acell = ly.create_cell("pass_array")
    ubb = ublk.cell.dbbox()
    apins, awells, pass_pos = [], [], []
    for k, d in enumerate(pass_devs):
        dx = k * (ubb.width() + PASS_GAP) - ubb.left
        acell.insert(db.CellInstArray(ublk.cell.cell_index(), db.Trans(db.Point(um(dx), 0))))
        apins += [q.moved(dx, 0) for q in ublk.pins]
        awells += [w.moved(dx, 0) for w in ublk.nwell]
        pass_pos.append(dx)
    blocks.append((draw.Block(acell, apins, awells, devices=pass_devs), False))

    # Any other resistor (Rz): an upright straight segment of its own.
    for d in schematic:
        if d.kind == "rhigh" and d.role not in ("divider", "bias", "ea"):
            blocks.append((DividerSegment({"w": d.w, "l": d.l}).block(ly, d), False))

    # Caps: right of the row, above the top channel (y fixed once the channel is known).
    cap_blocks = [CapUnit({"w": d.w, "l": d.l}).layout(ly, d.name, *d.nets, d.role)
                  for d in schematic if d.kind == "cmim"]

    # Order: the least weighted wiring of the signal nets (their capacitance costs phase margin),
    # caps included.
    order, cap_order = _row_plan(blocks, draw.NET_WEIGHT, cap_blocks)
    for blk, mirror in order:
        dx, pp = row.add(blk, mirror=mirror)
        pins += pp
        if div and blk.devices is div:
            # The divider's taps are the regulation (Kelvin) points: the ports are labelled there,
            # so the load current's drop along a trunk stays inside the loop.
            sense.update({q.net: q.x for q in pp if q.net in PINS and q.net not in LOAD_NETS})
        if blk.cell is acell:
            pass_x = dx
            # VIN enters in the middle of the pass array: the load current runs at most half
            # the array along the trunk (the port sits where the supply pad connects).
            # VOUT likewise: no load current flows from there to the divider's tap, so the tap
            # still senses the port (Kelvin).
            sense["VIN"] = sense["VOUT"] = (min(q.x for q in pp) + max(q.x for q in pp)) / 2

    row_bb = top.dbbox()
    row_bb = Rect(row_bb.left, row_bb.bottom, row_bb.right, row_bb.top)

    caps = [(blk, row.add(blk, insert=False)[0]) for blk in cap_order]

    # The drawing must hold exactly the schematic's devices, sizes and nets.
    key = lambda d: (d.name, d.kind, tuple(d.nets), d.w, d.l, d.ng, d.m)
    if sorted(map(key, row.drawn)) != sorted(map(key, schematic)):
        raise RuntimeError("the layout's devices differ from Ldo.devices()")

    # NWells: merge the ones close together (only PMOS lie between them), else keep apart.
    groups = []
    for w in sorted(row.wells):
        if groups and w.x1 - groups[-1].x2 < WELL_MERGE:
            g = groups[-1]
            groups[-1] = Rect(g.x1, min(g.y1, w.y1), max(g.x2, w.x2), max(g.y2, w.y2))
        else:
            groups.append(w)
    for g in groups:
        box(top, "NWell", g)

    # Channels: which trunk(s) each net gets.
    no_up, no_down = _columns(pins)
    mid = row_bb.cy
    must, votes = {}, {}
    for i, pin in enumerate(pins):
        s = must.setdefault(pin.net, set())
        if i in no_up and i in no_down:
            raise RuntimeError(f"pin {pin.net} at x={pin.x:.3f} is boxed in")
        if i in no_up:
            s.add("bot")
        elif i in no_down:
            s.add("top")
        v = votes.setdefault(pin.net, [0, 0])
        v[pin.pad.cy < mid] += 1
    cap_nets = {q.net for blk, _ in caps for q in blk.pins}
    chans = {}
    for net in sorted(set(must) | cap_nets):
        s = must.get(net, set())
        if not s:
            v = votes.get(net, [1, 0])
            s = {"top"} if v[0] >= v[1] else {"bot"}
        chans[net] = s

    # Risers for nets with both trunks: a free pin of the net, else a column left of the row.
    risers, riser_x = {}, []
    for net in sorted(n for n, s in chans.items() if len(s) == 2):
        free = [i for i, q in enumerate(pins) if q.net == net and i not in no_up and i not in no_down]
        if free:
            risers[net] = free[0]
        else:
            riser_x.append((net, row_bb.x1 - RISER_PITCH * (len(riser_x) + 1)))
    left = min([row_bb.x1] + [x - 0.25 for _, x in riser_x])

    # Trunk spans from the drops (ports from the left edge), then tracks and y positions.
    widths = {n: WIDE.get(n, NARROW) for n in chans}
    spans = {"top": {}, "bot": {}}

    def reach(ch, net, x1, x2):
        a, b = spans[ch].get(net, (x1, x2))
        spans[ch][net] = (min(a, x1), max(b, x2))
    for q in pins:
        for ch in chans[q.net]:
            reach(ch, q.net, q.x - q.width / 2 - TRUNK_EXT, q.x + q.width / 2 + TRUNK_EXT)
    for blk, dx in caps:
        for q in blk.pins:
            ch = "top" if "top" in chans[q.net] else "bot"
            reach(ch, q.net, q.x + dx - q.width / 2 - TRUNK_EXT, q.x + dx + q.width / 2 + TRUNK_EXT)
    for net, x in riser_x:
        for ch in ("top", "bot"):
            reach(ch, net, x - 0.25 - TRUNK_EXT, x + 0.25 + TRUNK_EXT)
    # Load-current nets: full width only where the load current flows (between their wide pins:
    # pass units, caps), a NARROW_PORT strip along the row-side edge elsewhere (less C).
    heavy = {"top": {}, "bot": {}}
    for ch in spans:
        for net in LOAD_NETS:
            xs = [q.x for q in pins if q.net == net and q.width >= 1.0 and ch in chans[q.net]]
            xs += [q.x + dx for blk, dx in caps for q in blk.pins if q.net == net and q.width >= 1.0
                   and ch == ("top" if "top" in chans[q.net] else "bot")]
            if xs and net in spans[ch]:
                heavy[ch][net] = (min(xs) - 0.5 - TRUNK_EXT, max(xs) + 0.5 + TRUNK_EXT)
    top_tracks = _pack(spans["top"], widths)
    bot_tracks = _pack(spans["bot"], widths)
    trunks = {"top": None, "bot": None}
    trunks["top"], top_y = _stack(top_tracks, widths, row_bb.y2 + CLEAR, upward=True)
    trunks["bot"], _ = _stack(bot_tracks, widths, row_bb.y1 - CLEAR, upward=False)

    def trunk_y(ch, net, x):
        """The trunk's y range where a drop at x lands: the narrow strip outside the heavy span."""
        y1, y2 = trunks[ch][net]
        h = heavy[ch].get(net)
        if h is None or h[0] <= x <= h[1]:
            return y1, y2
        return (y1, y1 + NARROW_PORT) if ch == "top" else (y2 - NARROW_PORT, y2)

    # Place the caps above the top channel.
    cap_y = top_y + CLEAR
    for blk, dx in caps:
        dy = cap_y - blk.cell.dbbox().bottom
        top.insert(db.CellInstArray(blk.cell.cell_index(), db.Trans(db.Point(um(dx), um(dy)))))
        pins_c = [q.moved(dx, dy) for q in blk.pins]
        blk.placed = pins_c

    # Drops, pin vias and trunk vias.
    drops = []

    def drop(net, x, half, y_lo, y_hi, lands):
        r = Rect(x - half, y_lo, x + half, y_hi)
        box(top, "Metal3", r)
        for ch in lands:
            y1, y2 = trunk_y(ch, net, x)
            via_array(top, _trunk_metal(net) if net in PINS else "Metal3", Rect(r.x1, y1, r.x2, y2))
        drops.append((net, r))

    for i, q in enumerate(pins):
        reg = _pin_pad(top, q)
        s = chans[q.net]
        if len(s) == 2:
            lands = ["top", "bot"] if risers.get(q.net) == i else \
                ["bot"] if i in no_up else ["top"] if i in no_down else \
                ["top" if q.pad.cy >= mid else "bot"]
        else:
            lands = list(s)
        ys = [reg.y1, reg.y2] + [y for ch in lands for y in trunk_y(ch, q.net, q.x)]
        drop(q.net, q.x, q.width / 2, min(ys), max(ys), lands)
    for blk, _ in caps:
        for q in blk.placed:
            ch = "top" if "top" in chans[q.net] else "bot"
            y1, _y2 = trunk_y(ch, q.net, q.x)
            drop(q.net, q.x, q.width / 2, y1, q.pad.y2, [ch])
    for net, x in riser_x:
        (b1, _), (_, t2) = trunk_y("bot", net, x), trunk_y("top", net, x)
        drop(net, x, 0.25, b1, t2, ["top", "bot"])
    _check_drops(drops)

    # Trunks. Fault hook metal_spacing: one narrow trunk moved towards the next track out (an
    # overlapping narrow trunk 0.3 um away): 0.2 um apart, under M2.b 0.21; its vias keep
    # 0.055 um of Metal2 around them, so the nets stay as they were.
    shift = {}
    if fault == "metal_spacing":
        cands = []
        for ch, tracks, sign in (("top", top_tracks, 1), ("bot", bot_tracks, -1)):
            for k in range(len(tracks) - 1):
                for a in tracks[k]:
                    for b in tracks[k + 1]:
                        (a1, a2), (b1, b2) = spans[ch][a], spans[ch][b]
                        if widths[a] <= 1 and widths[b] <= 1 and a1 < b2 and b1 < a2:
                            cands.append((a != "fb", ch, a, sign))
        if not cands:
            raise RuntimeError("metal_spacing: no two neighbouring narrow trunks overlap")
        _, ch, net, sign = min(cands)
        shift[(ch, net)] = sign * FAULT_SHIFT
    labelled = set()
    for ch in ("top", "bot"):
        for net, (y1, y2) in trunks[ch].items():
            x1, x2 = spans[ch][net]
            d = shift.get((ch, net), 0.0)
            h = heavy[ch].get(net)
            if h is None:
                box(top, _trunk_metal(net), Rect(x1, y1 + d, x2, y2 + d))
            else:
                box(top, _trunk_metal(net), Rect(max(x1, h[0]), y1, min(x2, h[1]), y2))
                ny1, ny2 = (y1, y1 + NARROW_PORT) if ch == "top" else (y2 - NARROW_PORT, y2)
                box(top, _trunk_metal(net), Rect(x1, ny1, x2, ny2))
            if net in PINS and net not in labelled:
                labelled.add(net)
                lx = sense.get(net, x1 + 1.0)
                lab = Rect(max(x1, lx - 1.0), y1, min(x2, lx + 1.0), y2)
                box(top, "Metal2.pin", lab)
                t = db.Text(net, db.Trans(db.Point(um(lab.cx), um(lab.cy))))
                top.shapes(ly.layer(*draw.LAYERS["Metal2.text"])).insert(t)

    if fault == "gs_short":
        # Metal1 from the first source strip of one pass unit to its gate strip.
        r = ublk.marks["gate_to_source"]
        box(top, "Metal1", r.moved(pass_x + pass_pos[len(pass_pos) // 2], 0))
    return ly, top


def build_gds(size, out_path, fault=None):
    """Write the layout of `size` to out_path (top cell Ldo(size).name, no timestamps, so the
    same inputs give the same bytes). Returns the top cell's size in um (width, height)."""
    ly, top = build(size, fault)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(out_path), opt)
    bb = top.dbbox()
    return round(bb.width(), 3), round(bb.height(), 3)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gapass.layout", description=__doc__.split("\n")[0])
    ap.add_argument("--size", default="dll-2mA")
    ap.add_argument("--out", required=True)
    ap.add_argument("--fault", choices=FAULTS)
    a = ap.parse_args(argv)
    try:
        w, h = build_gds(a.size, a.out, a.fault)
    except (SpecError, KitError) as e:     # a bad spec/design file or no kit: its one line, no traceback
        print(e, file=sys.stderr)
        return 1
    print(f"{a.out}: {Ldo(a.size).name} {w} x {h} um" + (f" (fault {a.fault})" if a.fault else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
