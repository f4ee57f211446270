"""Top assembly of the regulator: a tiler and channel router over the leaf cells, generic over
Ldo.devices() (which blocks, which nets and how many pins all come from the netlist).

Floorplan (x to the right, y up):

    [cap units ...]                                     satellites above: their pins face down
    ----- top channel: trunks, packed into tracks
    [EA + bias + Rz, in guard rings]                    the row: bodies on y = 0
    ----- bottom channel: trunks, packed into tracks
    [pass array][divider]                               satellites below: their pins face up

The row holds the blocks whose pins lie anywhere in them (one: the EA with its bias and any other
rhigh such as Rz, cells/ea.py); satellites are blocks that route their own inside and give pins on one edge only: the cap
units (MIM, pins on their lower edge), the pass array (its load path, straps and ports inside, pins
on its top edge) and the divider. The order and mirroring of the row and the order and x of each
side's satellites are chosen for the least weighted wiring (draw.NET_WEIGHT), by alternating
exhaustive searches (a few blocks a side). Every pin gets a vertical Metal3 drop from its pad to a
trunk of its net (Metal2 for the ports, Metal4 for signals), with vias at both ends. Leaf cells
keep Metal3 and the channels free, so the router only has to keep drops of different nets apart:
- a row pin with a pin of another net above it in its column can only go down, one with a pin
  below it only up; the others may go either way; a satellite's pins go towards the row;
- a net gets a trunk in the channel its pins must reach, both if it has pins that must go each
  way (then one of its free pins, or a riser left of the row, joins the two trunks); a net whose
  pins may all go either way takes the channel most of its pins face;
- trunks are packed into tracks (left-edge algorithm). No load current flows in the channels: the
  pass array takes VIN and gives VOUT at its own ports, so every trunk is narrow.
The router checks the Metal3 drops before writing anything.

Ports: VIN and VOUT are labelled where the pass array puts them (Metal4 text and pin box on its
buses, where the supply and the load connect); the channel's VOUT trunk joins the port by the
array's sense line, which carries no load current, so the divider regulates the port (Kelvin).
VREF and VSS are text on Metal2 (10/25, where the kit's LVS reads port names) with a pin box on
their trunks: VSS at the divider's tap, VREF at the trunk's left end. build_gds writes the load
path's straps (pass array) beside the GDS for the strap check."""
import argparse
import itertools
import json
import sys
from pathlib import Path

import klayout.db as db

from .cells import draw
from .cells.draw import Rect, box, via_array, um
from .cells.ea import ErrorAmp
from .cells.divider import Divider
from .cells.cap_unit import CapUnit
from .design import SpecError
from .kit import KitError
from .ldo import Ldo
from .netlist import PINS

# Planted faults, each caught by its gate: metal_spacing (DRC), gs_short (LVS), divider_long (the
# VOUT row, extracted), narrow_strap (the strap check: the VOUT bus drawn narrower than its current
# needs), dummy_gap (the ring check: one dummy of the pass array's ring not drawn).
FAULTS = ("metal_spacing", "gs_short", "divider_long", "narrow_strap", "dummy_gap", "ring_gap",
          "ring_deleted", "nwell_ring_gap")
# ring_gap / ring_deleted: the substrate ring around the EA and bias cut open on its left side, or
# not drawn; nwell_ring_gap: the N-well ring around their PMOS cut open (the ring check).
RING_FAULTS = {"ring_gap": ("_sub_ring", "gap"), "ring_deleted": ("_sub_ring", "delete"),
               "nwell_ring_gap": ("_nwell_ring", "gap")}
RING_CUT = 1.0       # um of ring taken out by a gap fault
RING_LAYERS = ("Activ", "pSD", "Cont", "Metal1")

# Trunk widths (um): the ports' trunks carry no load current (the pass array has its own ports),
# only the EA's, bias's and divider's few tens of uA and the caps' AC current.
PORT_W = 1.0
NARROW = 0.32        # signal trunks: Via3 (0.19) plus its 0.06 margins; less C than 0.5
SIGNAL_METAL = "Metal4"   # signal trunks two metals higher than Metal2: about half the area C to substrate
TRUNK_GAP = 0.3      # >= M2.e 0.24 (lines wider than 0.39 um)
WIDE_GAP = 0.6       # beside the port trunks
END_GAP = 1.0        # between two trunks on one track, end to end
TRUNK_EXT = 0.3      # a trunk runs this far past its outermost drops
CLEAR = 1.0          # from the row outline to the first trunk, and from the last trunk to a satellite
BLOCK_GAP = 3.0      # between blocks in the row, and between satellites
SAT_STEP = 2.0       # x positions tried for a side's satellites
RISER_PITCH = 1.0    # riser columns left of the row
WELL_MERGE = 3.0     # NWells closer than this merge (NMOS/resistors keep >= 2.5 + their width)
M3_SPACE = 0.24      # M3.e: drops wider than 0.39 um
# The loop's input, the EA's high-impedance nodes and the two nodes that swing most (the pass gate
# and the Miller node): a track of their own, QUIET_GAP from the next. Measured with the coupling
# kept: the gate trunk 0.3 um beside fb coupled 20 fF into it (a path around the EA; damping at ff,
# -40 C fell to 0.48), and 9 fF into nbias, the tail's bias. The bias loop's node bias_na, the
# cascode's bias ea_cb and the bias lines are high-impedance too: with the EA and bias in one row,
# bias_na's trunk took 17 fF from ea_cb and 15 fF from ea_y, a path from the EA's mirror node into
# the tail current (damping at Imax/2 0.55 at typical, 0.70 with those couplings put to ground).
SENSITIVE = {"fb", "ea_x", "ea_z", "ea_m", "gate", "cc_top", "bias_na", "ea_cb", "nbias", "pbias"}
QUIET_GAP = 2.0
FAULT_SHIFT = 0.10   # metal_spacing: trunk moved this much towards its neighbour (gap 0.3 -> 0.2)
PORT_LAYER = {"Metal2": ((10, 2), (10, 25)), "Metal4": ((50, 2), (50, 25))}   # pin box, text


class _Row:
    """Blocks placed left to right; pins, NWells and drawn devices collected in top coordinates."""

    def __init__(self, top):
        self.top, self.x = top, 0.0
        self.pins, self.wells, self.drawn = [], [], []

    def add(self, blk, gap=BLOCK_GAP, mirror=False):
        """Place blk at the cursor (mirrored left-right if asked); returns its pins, moved."""
        bb = blk.cell.dbbox()
        if mirror:
            dx = self.x + bb.right
            t = db.Trans(db.Trans.M90, db.Point(um(dx), 0))
            flip = lambda r: Rect(dx - r.x2, r.y1, dx - r.x1, r.y2)
            pins = [draw.Pin(q.net, dx - q.x, q.layer, flip(q.pad), q.width) for q in blk.pins]
            self.wells += [flip(w) for w in blk.nwell]
            self.x = dx - bb.left + gap
        else:
            dx = self.x - bb.left
            t = db.Trans(db.Point(um(dx), 0))
            pins = [q.moved(dx, 0) for q in blk.pins]
            self.wells += [w.moved(dx, 0) for w in blk.nwell]
            self.x = dx + bb.right + gap
        self.top.insert(db.CellInstArray(blk.cell.cell_index(), t))
        self.drawn += blk.devices
        return pins


def _row_pins(blocks, order):
    """[(net, x, width)] of the row blocks placed in order [(index, mirrored)], and the row's width."""
    out, x = [], 0.0
    for i, m in order:
        bb = blocks[i].cell.dbbox()
        for q in blocks[i].pins:
            out.append((q.net, x + bb.right - q.x if m else x - bb.left + q.x, q.width))
        x += bb.width() + BLOCK_GAP
    return out, x - BLOCK_GAP


def _sat_pins(blocks, perm, x0):
    """[(net, x, width)] of a side's satellites in order perm from x0, and each one's left edge."""
    out, x, lefts = [], x0, []
    for i in perm:
        bb = blocks[i].cell.dbbox()
        lefts.append(x)
        out += [(q.net, x - bb.left + q.x, q.width) for q in blocks[i].pins]
        x += bb.width() + BLOCK_GAP
    return out, lefts


def _cost(pins, weights):
    span = {}
    for net, x, _w in pins:
        a, b = span.get(net, (x, x))
        span[net] = (min(a, x), max(b, x))
    return sum(weights.get(n, 1.0) * (b - a) for n, (a, b) in span.items())


def _clash(sat, row):
    """Whether a satellite's port pin shares a column with a row pin of a port net. Satellites drop
    on Metal5, over the row's Metal3 drops, and land on signal trunks (Metal4) by Via4 alone; on a
    port trunk (Metal2, the outermost tracks) they land by a via stack whose Metal3 pad would meet
    a row pin's drop to a port trunk in that column."""
    return any(n in PINS and m in PINS and abs(x - y) < (w + v) / 2 + M3_SPACE
               for n, x, w in sat for m, y, v in row)


def _plan(row_blocks, sats, weights):
    """The row's order and mirroring, and each side's satellite order and x, with the least
    weighted wiring: exhaustive over each part in turn, the others held, until nothing changes.
    row_blocks: [(Block, mirrorable)]; sats: {side: [Block]}. Returns (row order [(i, mirrored)],
    {side: [(i, left x)]})."""
    blocks = [b for b, _ in row_blocks]
    row_opts = []
    for perm in itertools.permutations(range(len(blocks))):
        for mir in itertools.product(*[(False, True) if row_blocks[i][1] else (False,) for i in perm]):
            row_opts.append(list(zip(perm, mir)))
    row_w = _row_pins(blocks, row_opts[0])[1]
    sat_opts = {}
    for side, sb in sats.items():
        opts = []
        for perm in itertools.permutations(range(len(sb))):
            total = sum(b.cell.dbbox().width() for b in sb) + BLOCK_GAP * (len(sb) - 1)
            n = max(0, int((row_w - total) // SAT_STEP))
            for k in range(n + 1):
                pins, lefts = _sat_pins(sb, perm, k * SAT_STEP)
                opts.append((pins, list(zip(perm, lefts))))
        sat_opts[side] = opts or [([], [])]
    row = row_opts[0]
    chosen = {side: opts[0] for side, opts in sat_opts.items()}
    for _ in range(4):
        others = [p for side in chosen for p in chosen[side][0]]
        inf = float("inf")
        row = min(row_opts, key=lambda o: inf if _clash(others, _row_pins(blocks, o)[0]) else
                  _cost(_row_pins(blocks, o)[0] + others, weights))
        rp = _row_pins(blocks, row)[0]
        before = {s: c[1] for s, c in chosen.items()}
        for side in sat_opts:
            rest = rp + [p for s in chosen if s != side for p in chosen[s][0]]
            chosen[side] = min(sat_opts[side], key=lambda o: inf if _clash(o[0], rp) else
                               _cost(rest + o[0], weights))
            if _clash(chosen[side][0], rp):
                raise RuntimeError(f"no place for the {side} satellites clear of the row's pins")
        if before == {s: c[1] for s, c in chosen.items()}:
            break
    return row, {side: c[1] for side, c in chosen.items()}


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
    """Tracks of a channel, from the row outwards: [[net, ...], ...]. The signal trunks packed by
    the left-edge algorithm; each port trunk on a track of its own outside them (the satellites'
    via stacks land there, clear of the signal drops)."""
    tracks, ends = [], []
    for net in sorted((n for n in spans if n not in PINS), key=lambda n: (spans[n][0], n)):
        x1, x2 = spans[net]
        for k, end in enumerate(ends):
            if end + END_GAP <= x1 and not SENSITIVE & {net, *tracks[k]}:
                tracks[k].append(net)
                ends[k] = x2
                break
        else:
            tracks.append([net])
            ends.append(x2)
    for net in sorted((n for n in spans if n in PINS), key=lambda n: (widths[n], n)):
        tracks.append([net])
    return tracks


def _stack(tracks, widths, y_start, upward):
    """{net: (y1, y2)} of the trunks, tracks stacked away from the row from y_start; a track with
    a sensitive net keeps QUIET_GAP from its neighbours."""
    out, y, prev = {}, y_start, None
    for tr in tracks:
        w = max(widths[n] for n in tr)
        if prev is not None:
            pw, ptr = prev
            gap = QUIET_GAP if SENSITIVE & set(tr + ptr) else \
                WIDE_GAP if max(w, pw) >= PORT_W else TRUNK_GAP
            y += gap * (1 if upward else -1)
        for n in tr:
            out[n] = (y, y + widths[n]) if upward else (y - widths[n], y)
        y = y + w if upward else y - w
        prev = (w, tr)
    return out, y


def _free_column(x0, pins, taken, row_bb, half=0.25, step=0.05):
    """The x nearest x0 inside the row where a riser `half` wide clears every pin's drop and
    every riser in `taken` by the Metal3 space, or None."""
    def clear(x):
        return all(abs(x - q.x) >= half + q.width / 2 + M3_SPACE for q in pins) and \
            all(abs(x - t) >= 2 * half + M3_SPACE for t in taken)
    for k in range(int((row_bb.x2 - row_bb.x1) / step) + 1):
        for x in (x0 + k * step, x0 - k * step):
            x = round(x / draw.GRID) * draw.GRID
            if row_bb.x1 + half <= x <= row_bb.x2 - half and clear(x):
                return x
    return None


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


def _plant_ring_fault(ly, suffix, how):
    """The ring cells named *suffix (cells/guard_ring.py): their shapes cleared, or a RING_CUT piece
    of their left side taken out of every ring layer (the NWell stays: only the tap loop opens)."""
    rings = [c for c in ly.each_cell() if c.name.endswith(suffix)]
    if not rings:
        raise RuntimeError(f"no ring cell *{suffix} to plant a fault in")
    for c in rings:
        bb = c.dbbox()
        cut = db.Region(draw.dbox(Rect(bb.left - 1.0, bb.center().y - RING_CUT / 2,
                                       bb.left + 2.0, bb.center().y + RING_CUT / 2)))
        for name in RING_LAYERS:
            li = ly.find_layer(*draw.LAYERS[name])
            if li is None:
                continue
            shapes = c.shapes(li)
            kept = db.Region(shapes) - cut if how == "gap" else db.Region()
            shapes.clear()
            shapes.insert(kept)


def _label(top, net, r, layer):
    """A port: pin box and text on `layer` over r."""
    ly = top.layout()
    pin, text = PORT_LAYER[layer]
    top.shapes(ly.layer(*pin)).insert(draw.dbox(r))
    top.shapes(ly.layer(*text)).insert(db.Text(net, db.Trans(db.Point(um(r.cx), um(r.cy)))))


def build(size, fault=None):
    """The layout in memory: (klayout Layout, top cell, straps record in top coordinates)."""
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault '{fault}'; known: {', '.join(FAULTS)}")
    ldo = Ldo(size)
    p = ldo.p
    schematic = ldo.devices()
    role = lambda r: [d for d in schematic if d.role == r]
    ly = draw.new_layout()
    top = ly.create_cell(ldo.name)

    # The row: one block, inside guard rings, of the EA, its bias (BN1 beside the EA's tail) and
    # any other rhigh (Rz, upright where it fits), so the gate's devices and Rz sit together.
    others = [d for d in schematic if d.kind == "rhigh" and d.role not in ("divider", "bias", "ea")]
    row_blocks = [(ErrorAmp(p["ea"]).layout(ly, role("ea") + role("bias") + others), True)]

    # Satellites: the cap units above; the pass array and the divider below.
    pa = ldo.pass_array().layout(ly, "VOUT", "gate", "VIN", "VIN", fault=fault)
    sats = {"top": [CapUnit({"w": d.w, "l": d.l}).layout(ly, d.name, *d.nets, d.role)
                    for d in schematic if d.kind == "cmim"],
            "bot": [pa.block]}
    # The divider: its own cell (common-centroid row, end dummies, chain wired inside). Fault hook
    # divider_long: one segment drawn 20 % long.
    div = role("divider")
    if div:
        stretch = {div[min(1, len(div) - 1)].name: 1.2} if fault == "divider_long" else None
        sats["bot"].append(Divider(p["divider"]).layout(ly, stretch=stretch))

    order, sat_x = _plan(row_blocks, sats, draw.NET_WEIGHT)
    row = _Row(top)
    pins, sense = [], {}
    for i, m in order:
        pins += row.add(row_blocks[i][0], mirror=m)
    row_bb = top.dbbox()
    row_bb = Rect(row_bb.left, row_bb.bottom, row_bb.right, row_bb.top)
    drawn = list(row.drawn)
    # satellites: x now, y once the channels are stacked; pins in satellite-local y for now
    placed = {side: [] for side in sats}
    for side, xs in sat_x.items():
        for i, x0 in xs:
            blk = sats[side][i]
            dx = x0 + row_bb.x1 - blk.cell.dbbox().left
            placed[side].append((blk, dx))
            drawn += blk.devices

    # The drawing must hold exactly the schematic's devices, sizes and nets.
    key = lambda d: (d.name, d.kind, tuple(d.nets), d.w, d.l, d.ng, d.m)
    if sorted(map(key, drawn)) != sorted(map(key, schematic)):
        raise RuntimeError("the layout's devices differ from Ldo.devices()")

    # NWells of the row: merge the ones close together (only PMOS lie between them), else keep apart.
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
    sat_side = {}
    for side, items in placed.items():
        for blk, dx in items:
            for q in blk.pins:
                sat_side.setdefault(q.net, set()).add(side)
    chans = {}
    for net in sorted(set(must) | set(sat_side)):
        s = set(must.get(net, set()))
        # a net only satellites of one side use needs that side's trunk; a row pin may use it too
        if not s and net in sat_side:
            s = set(sat_side[net]) if len(sat_side[net]) == 1 else set()
        if not s:
            v = votes.get(net, [1, 0])
            s = {"top"} if v[0] >= v[1] else {"bot"}
        s |= sat_side.get(net, set())
        chans[net] = s

    # Risers for nets with both trunks: a free pin of the net, else the free column nearest the
    # net's pins (no pin's drop within the Metal3 space: a riser crosses the whole row), else a
    # column left of the row. A riser left of the row drew both trunks across it (fb: 229 um).
    risers, riser_x = {}, []
    for net in sorted(n for n, s in chans.items() if len(s) == 2):
        free = [i for i, q in enumerate(pins) if q.net == net and i not in no_up and i not in no_down]
        if free:
            risers[net] = free[0]
            continue
        xs = [q.x for q in pins if q.net == net]
        x = _free_column(sum(xs) / len(xs), pins, [x for _, x in riser_x], row_bb)
        riser_x.append((net, x if x is not None else
                        row_bb.x1 - RISER_PITCH * (1 + sum(1 for _, r in riser_x if r < row_bb.x1))))

    # Trunk spans from the drops, then tracks and y positions.
    widths = {n: PORT_W if n in PINS else NARROW for n in chans}
    spans = {"top": {}, "bot": {}}

    def reach(ch, net, x1, x2):
        a, b = spans[ch].get(net, (x1, x2))
        spans[ch][net] = (min(a, x1), max(b, x2))
    for q in pins:
        for ch in chans[q.net]:
            reach(ch, q.net, q.x - q.width / 2 - TRUNK_EXT, q.x + q.width / 2 + TRUNK_EXT)
    for side, items in placed.items():
        for blk, dx in items:
            for q in blk.pins:
                reach(side, q.net, q.x + dx - q.width / 2 - TRUNK_EXT, q.x + dx + q.width / 2 + TRUNK_EXT)
    for net, x in riser_x:
        for ch in ("top", "bot"):
            reach(ch, net, x - 0.25 - TRUNK_EXT, x + 0.25 + TRUNK_EXT)
    top_tracks = _pack(spans["top"], widths)
    bot_tracks = _pack(spans["bot"], widths)
    trunks = {}
    trunks["top"], top_y = _stack(top_tracks, widths, row_bb.y2 + CLEAR, upward=True)
    trunks["bot"], bot_y = _stack(bot_tracks, widths, row_bb.y1 - CLEAR, upward=False)

    # Place the satellites beyond their channel; their pins in top coordinates.
    sat_pins, offsets = [], {}
    for side, items in placed.items():
        for blk, dx in items:
            bb = blk.cell.dbbox()
            dy = top_y + CLEAR - bb.bottom if side == "top" else bot_y - CLEAR - bb.top
            top.insert(db.CellInstArray(blk.cell.cell_index(), db.Trans(db.Point(um(dx), um(dy)))))
            sat_pins += [(side, q.moved(dx, dy)) for q in blk.pins]
            offsets[id(blk)] = (dx, dy)
            if div and blk.devices == div:
                # The divider's VSS tap is where VSS is labelled: the regulation point's ground.
                sense.update({q.net: q.x + dx for q in blk.pins if q.net == "VSS"})

    # Drops, pin vias and trunk vias.
    drops = []

    def drop(net, x, half, y_lo, y_hi, lands):
        r = Rect(x - half, y_lo, x + half, y_hi)
        box(top, "Metal3", r)
        for ch in lands:
            y1, y2 = trunks[ch][net]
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
        ys = [reg.y1, reg.y2] + [y for ch in lands for y in trunks[ch][q.net]]
        drop(q.net, q.x, q.width / 2, min(ys), max(ys), lands)
    m5_drops = []
    for side, q in sat_pins:
        # Metal5 from the pad (a via stack up to it from the pad's metal) to the trunk
        half = q.width / 2
        reg = q.pad.clip_x(q.x - half, q.x + half)
        if q.layer in ("Metal1", "Metal2"):
            reg = _pin_pad(top, q)
            box(top, "Metal3", Rect(min(reg.x1, reg.cx - 0.2), min(reg.y1, reg.cy - 0.2),
                                    max(reg.x2, reg.cx + 0.2), max(reg.y2, reg.cy + 0.2)))
            draw.stack(top, reg, "Metal3", "Metal5")
        elif q.layer != "Metal5":
            draw.stack(top, reg, q.layer, "Metal5")
        y1, y2 = trunks[side][q.net]
        r = Rect(q.x - half, y1, q.x + half, reg.y2) if side == "top" else Rect(q.x - half, reg.y1, q.x + half, y2)
        box(top, "Metal5", r)
        land = Rect(r.x1, y1, r.x2, y2)
        if q.net in PINS:
            draw.stack(top, land, "Metal2", "Metal5")
            drops.append((q.net, land))       # its Metal3 pad, against the row's drops
        else:
            via_array(top, "Metal4", land)
        m5_drops.append((q.net, r))
    _check_drops(m5_drops)
    for net, x in riser_x:
        (b1, _), (_, t2) = trunks["bot"][net], trunks["top"][net]
        drop(net, x, 0.25, b1, t2, ["top", "bot"])
    _check_drops(drops)

    # Trunks. Fault hook metal_spacing: one signal trunk moved towards the next track out (an
    # overlapping signal trunk TRUNK_GAP away, neither sensitive nor a port): 0.2 um apart, under
    # M4.b 0.21; its vias may lose their enclosure too, the nets stay as they were.
    shift = {}
    if fault == "metal_spacing":
        cands = []
        for ch, tracks, sign in (("top", top_tracks, 1), ("bot", bot_tracks, -1)):
            for k in range(len(tracks) - 1):
                for a in tracks[k]:
                    for b in tracks[k + 1]:
                        (a1, a2), (b1, b2) = spans[ch][a], spans[ch][b]
                        if widths[a] <= 1 and widths[b] <= 1 and widths[a] == widths[b] \
                                and _trunk_metal(a) == _trunk_metal(b) and a1 < b2 and b1 < a2 \
                                and not (SENSITIVE | set(PINS)) & {*tracks[k], *tracks[k + 1]}:
                            cands.append((a != "fb", ch, a, sign))
        if not cands:
            raise RuntimeError("metal_spacing: no two neighbouring narrow trunks on one metal overlap")
        _, ch, net, sign = min(cands)
        shift[(ch, net)] = sign * FAULT_SHIFT
    labelled = set(pa.ports)
    pdx, pdy = offsets[id(pa.block)]
    for net, r in pa.ports.items():
        _label(top, net, r.moved(pdx, pdy), "Metal4")
    for ch in ("top", "bot"):
        for net, (y1, y2) in trunks[ch].items():
            x1, x2 = spans[ch][net]
            d = shift.get((ch, net), 0.0)
            box(top, _trunk_metal(net), Rect(x1, y1 + d, x2, y2 + d))
            if net in PINS and net not in labelled:
                labelled.add(net)
                lx = sense.get(net, x1 + 1.0)
                _label(top, net, Rect(max(x1, lx - 1.0), y1, min(x2, lx + 1.0), y2), "Metal2")

    if fault in RING_FAULTS:
        _plant_ring_fault(ly, *RING_FAULTS[fault])

    if fault == "gs_short":
        # Metal1 from the first source strip of one working pass unit to its gate strip.
        box(top, "Metal1", pa.block.marks["gate_to_source"].moved(pdx, pdy))

    def moved(e):
        r = Rect(*e["rect"]).moved(pdx, pdy)
        return dict(e, rect=[round(v, 4) for v in (r.x1, r.y1, r.x2, r.y2)])
    straps = {kind: [moved(e) for e in items] for kind, items in pa.straps.items()}
    blocks = {}
    for inst in top.each_inst():
        bb = inst.dbbox()
        blocks[ly.cell(inst.cell_index).name] = tuple(round(v, 2) for v in (bb.left, bb.bottom, bb.width(), bb.height()))
    return ly, top, straps, blocks


def build_gds(size, out_path, fault=None):
    """Write the layout of `size` to out_path (top cell Ldo(size).name, no timestamps, so the
    same inputs give the same bytes), and beside it <stem>.straps.json: the load path's straps and
    cut arrays with their currents at Imax, for the strap check. Returns the top cell's size in
    um (width, height)."""
    ly, top, straps, blocks = build(size, fault)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    side = straps_path(out_path)
    side.unlink(missing_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    ly.write(str(out_path), opt)
    from .design import load_spec
    rec = {"size": size, "imax_mA": load_spec()["sizes"][size]["imax"] * 1e3, **straps}
    side.write_text(json.dumps(rec, indent=1) + "\n")
    bb = top.dbbox()
    return round(bb.width(), 3), round(bb.height(), 3), blocks


def report(size, w, h, blocks):
    """The layout's figures for reports/<size>/layout.yaml (area is a stretch row of the specification)."""
    lines = [f"# {size}: the layout's outline and blocks (`make layout` writes it into the build folder, `make corners` here; um)",
             f"size: {size}", f"width: {w}", f"height: {h}", f"area_um2: {round(w * h, 1)}",
             f"aspect: {round(max(w, h) / min(w, h), 3)}", "blocks:"]
    lines += [f"  {name}: {{x: {x}, y: {y}, w: {bw}, h: {bh}}}" for name, (x, y, bw, bh) in sorted(blocks.items())]
    return "\n".join(lines) + "\n"


def straps_path(gds):
    gds = Path(gds)
    return gds.with_name(gds.stem + ".straps.json")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gapass.layout", description=__doc__.split("\n")[0])
    ap.add_argument("--size", default="dll-2mA")
    ap.add_argument("--out", required=True)
    ap.add_argument("--fault", choices=FAULTS)
    ap.add_argument("--report", help="write the outline and blocks here (YAML)")
    a = ap.parse_args(argv)
    try:
        w, h, blocks = build_gds(a.size, a.out, a.fault)
        if a.report:
            Path(a.report).parent.mkdir(parents=True, exist_ok=True)
            Path(a.report).write_text(report(a.size, w, h, blocks))
    except (SpecError, KitError) as e:     # a bad spec/design file or no kit: its one line, no traceback
        print(e, file=sys.stderr)
        return 1
    print(f"{a.out}: {Ldo(a.size).name} {w} x {h} um, {w * h:.0f} um2, aspect {max(w, h) / min(w, h):.2f}:1"
          + (f" (fault {a.fault})" if a.fault else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
