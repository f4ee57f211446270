"""Rows of devices for the leaf cells (EA, bias): devices and matched groups side by side in one
row, bodies on y = 0, ordered for the shortest signal wiring; optionally inside guard rings.

Generic over the devices (any count, size, m). What is matched is data the leaf cell passes in:
a group is a sequence of device names in placement order, left to right, each name once per unit
it is drawn as. A MOS of ng fingers and m copies appearing k times is drawn as k units of ng*m/k
fingers each (the finger width w/ng kept), all in one orientation (never mirrored), e.g.
("EAD1", "EA1", "EA2", "EA2", "EA1", "EAD2") for an input pair of ng=2 drawn common-centroid,
one finger a unit, with a dummy each end. A MOS tied off as cells/dummy.py ties it (nets
(x, b, x, b)) is drawn by draw.mos(tie="gate"). The units are separate kit devices:
LVS folds parallel devices (simplify) and compares the total W, as for a multi-finger device."""
from collections import Counter

import klayout.db as db

from . import draw
from .draw import Block, Pin, Rect, box, um
from .guard_ring import GuardRing

MOS_GAP = 1.5        # between MOS outlines (rails and straps included) of one kind
WELL_GAP = 2.5       # between an NMOS or resistor and a PMOS outline (NWell to Activ/taps/resistor)
RES_GAP = 2.0        # between a resistor and a MOS outline (implant/SalBlock/EXTBlock spaces)
UNIT_GAP = 0.5       # between the units of a matched group: a drain pin and the next unit's source
                     # pin 1.0 um apart (>= drop 0.5 + M3.e 0.24), Activ 1.7 um apart
NWELL_CLEAR = 1.2    # from the NMOS/resistor outlines to an N-well ring's NWell (NW.d 0.31, NW.f 0.24)


class _Item:
    """One thing the row places: a single device (flippable) or a matched group (not)."""

    def __init__(self, name, kind, block, flippable):
        self.name, self.kind, self.block, self.flippable = name, kind, block, flippable


def _is_dummy(dev):
    """A MOS tied off as cells/dummy.py ties it: gate on the body, drain on the source, (x, b, x, b)."""
    d, g, s, b = dev.nets if dev.kind in ("nmos", "pmos") else (0, 0, 1, 1)
    return d == s and g == b and s != b


def _group_block(ly, seq, by_name):
    """The cell of one matched group: its units left to right, UNIT_GAP apart, one orientation."""
    count = Counter(seq)
    kinds = {by_name[n].kind for n in count}
    if len(kinds) != 1 or kinds - {"nmos", "pmos"}:
        raise ValueError(f"a matched group is MOS of one kind, not {sorted(kinds)} ({' '.join(seq)})")
    units = {}
    for n, k in count.items():
        d = by_name[n]
        fingers = d.ng * d.m
        if fingers % k:
            raise ValueError(f"{n} ({d.ng} fingers x m {d.m}) does not split into {k} units")
        f = fingers // k
        units[n] = draw.mos(ly, d.kind, d.w / d.ng * f, d.l, f, d.nets, name=n.lower(),
                            tie="gate" if _is_dummy(d) else False)
    cell = ly.create_cell("grp_" + "_".join(dict.fromkeys(n.lower() for n in seq)))
    pins, wells, x = [], [], 0.0
    for n in seq:
        blk = units[n]
        bb = blk.cell.dbbox()
        dx = x - bb.left
        cell.insert(db.CellInstArray(blk.cell.cell_index(), db.Trans(db.Point(um(dx), 0))))
        pins += [p.moved(dx, 0) for p in blk.pins]
        wells += [w.moved(dx, 0) for w in blk.nwell]
        x = dx + bb.right + UNIT_GAP
    return Block(cell, pins, wells, devices=[by_name[n] for n in count])


def _flip_pins(pins, left, right, dx):
    """Pins of a block mirrored left-right inside its outline [left, right], then moved by dx."""
    c = left + right + dx
    return [Pin(p.net, c - p.x, p.layer, Rect(c - p.pad.x2, p.pad.y1, c - p.pad.x1, p.pad.y2), p.width)
            for p in pins]


def _row_place(order, well_gap=WELL_GAP):
    """x offsets of the items of `order` ([(item, flipped)]) placed left to right with the
    kind-dependent gaps: the x where the block's own x = 0 lands (unflipped), or where the block's
    outline starts (flipped)."""
    out, x, prev = [], 0.0, None
    for it, _f in order:
        if prev is not None:
            if prev == it.kind:
                x += MOS_GAP if it.kind != "rhigh" else RES_GAP
            elif "pmos" in (prev, it.kind):
                x += well_gap
            else:
                x += RES_GAP
        bb = it.block.cell.dbbox()
        dx = x - bb.left
        out.append(dx)
        x = dx + bb.right
        prev = it.kind
    return out


def _placed_pins(blk, flipped, dx):
    bb = blk.cell.dbbox()
    if flipped:
        return _flip_pins(blk.pins, bb.left, bb.right, dx)
    return [p.moved(dx, 0) for p in blk.pins]


def _row_order(items, quiet, well_gap=WELL_GAP):
    """The order ([(item, flipped)]) with the least weighted span of the signal nets (every net but
    `quiet`, the MOS bodies; draw.NET_WEIGHT): the PMOS together (one NWell) before or after the
    rest, items swapped or moved, single devices mirrored left-right, while that shortens the
    wiring. NMOS and resistors may mix (no well between them), so a resistor can sit between the
    transistors its two ends serve. Deterministic; well under a second for tens of items."""
    grp = lambda it: "p" if it.kind == "pmos" else "n"

    def cost(order):
        xs = {}
        for (it, f), dx in zip(order, _row_place(order, well_gap)):
            for p in _placed_pins(it.block, f, dx):
                if p.net not in quiet:
                    a, b = xs.get(p.net, (p.x, p.x))
                    xs[p.net] = (min(a, p.x), max(b, p.x))
        return sum(draw.NET_WEIGHT.get(n, 1.0) * (b - a) for n, (a, b) in xs.items())

    best, best_cost = None, None
    for seq in (("n", "p"), ("p", "n")):
        order = [(it, False) for g in seq for it in items if grp(it) == g]
        c = cost(order)
        improved = True
        while improved:
            improved = False
            for i in range(len(order)):
                trials = []
                if order[i][0].flippable:
                    flip = order[:]
                    flip[i] = (order[i][0], not order[i][1])
                    trials.append(flip)
                for j in range(i + 1, len(order)):
                    if grp(order[i][0]) != grp(order[j][0]):
                        continue
                    swap = order[:]
                    swap[i], swap[j] = swap[j], swap[i]
                    fwd = order[:i] + order[i + 1:j + 1] + [order[i]] + order[j + 1:]   # i moved to j
                    back = order[:i] + [order[j]] + order[i:j] + order[j + 1:]           # j moved to i
                    trials += [swap, fwd, back]
                for trial in trials:
                    tc = cost(trial)
                    if tc < c - 1e-9:
                        order, c, improved = trial, tc, True
                        break
        if best is None or c < best_cost - 1e-9:
            best, best_cost = order, c
    return best


def _items(ly, devs, groups):
    """The row's items: the matched groups (as given) and every other device on its own."""
    by_name = {d.name: d for d in devs}
    seqs = [tuple(g.split()) if isinstance(g, str) else tuple(g) for g in groups]
    seen = Counter(n for s in seqs for n in set(s))
    bad = sorted(n for n in seen if n not in by_name) + sorted(n for n, k in seen.items() if k > 1)
    if bad:
        raise ValueError(f"matched groups name devices not in the row or twice: {bad}")
    items = []
    for s in seqs:
        items.append(_Item(s[0], by_name[s[0]].kind, _group_block(ly, s, by_name), False))
    for d in devs:
        if d.name not in seen and d.kind != "rhigh":
            blk = draw.mos(ly, d.kind, d.w * d.m, d.l, d.ng * d.m, d.nets, name=d.name.lower(),
                           tie="gate" if _is_dummy(d) else False)
            items.append(_Item(d.name, d.kind, blk, True))
    # Resistors upright where they fit in the height the MOS already take (narrower row), else
    # turned horizontal.
    tall = max((it.block.cell.dbbox().height() for it in items), default=0.0)
    for d in devs:
        if d.kind == "rhigh":
            blk = draw.rhigh_block(ly, d, horizontal=True)
            if blk.cell.dbbox().width() <= tall:         # its length: the upright block's height
                ly.prune_cell(blk.cell.cell_index(), -1)
                blk = draw.rhigh_block(ly, d, horizontal=False)
            items.append(_Item(d.name, d.kind, blk, True))
    return items


def device_row(ly, name, devs, groups=(), well_gap=WELL_GAP):
    """The devices `devs` (netlist Devices: nmos, pmos, rhigh) side by side in one row, bodies on
    y = 0, grouped by kind (the PMOS together under one NWell; resistors horizontal) and ordered
    for the shortest signal wiring (_row_order). `groups`: the matched groups (module docstring),
    each placed as one item. A MOS outside any group with m > 1 is drawn as one device of m*ng
    fingers of the same finger width (w*m total): the same transistor as m parallel copies, and
    LVS compares the total W. Every terminal gets its pin; the tiler routes them, so any count
    and size of devices works. `well_gap`: between the NMOS/resistor part and the PMOS part.
    marks: "nmos" and "pmos" the outlines of the two parts (where present)."""
    kinds = ("nmos", "rhigh", "pmos")
    unknown = [d.name for d in devs if d.kind not in kinds]
    if unknown:
        raise ValueError(f"device_row draws MOS and rhigh only, not {unknown}")
    bodies = {d.nets[3] for d in devs if d.kind == "pmos"}
    if len(bodies) > 1:
        raise ValueError(f"PMOS bodies {sorted(bodies)} would share one NWell")
    quiet = {d.nets[3] for d in devs if d.kind in ("nmos", "pmos")}
    order = _row_order(_items(ly, devs, groups), quiet, well_gap)
    cell = ly.create_cell(name)
    pins, wells, parts = [], [], {}
    for (it, f), dx in zip(order, _row_place(order, well_gap)):
        blk = it.block
        bb = blk.cell.dbbox()
        pins += _placed_pins(blk, f, dx)
        if f:
            c = bb.left + bb.right + dx
            t = db.Trans(db.Trans.M90, db.Point(um(c), 0))
            wells += [Rect(c - w.x2, w.y1, c - w.x1, w.y2) for w in blk.nwell]
        else:
            t = db.Trans(db.Point(um(dx), 0))
            wells += [w.moved(dx, 0) for w in blk.nwell]
        cell.insert(db.CellInstArray(blk.cell.cell_index(), t))
        part = "pmos" if it.kind == "pmos" else "nmos"
        r = Rect(bb.left + dx, bb.bottom, bb.right + dx, bb.top)
        q = parts.get(part, r)
        parts[part] = Rect(min(q.x1, r.x1), min(q.y1, r.y1), max(q.x2, r.x2), max(q.y2, r.y2))
    if wells:    # the PMOS are contiguous: one NWell over them all (their bodies share it)
        wells = [box(cell, "NWell", Rect(min(w.x1 for w in wells), min(w.y1 for w in wells),
                                         max(w.x2 for w in wells), max(w.y2 for w in wells)))]
    return Block(cell, pins, wells, devices=list(devs), marks=parts)


def guarded_row(ly, name, devs, groups=()):
    """device_row inside guard rings (cells/guard_ring.py): an N-well ring (n+ tap in the NWell,
    tied to the PMOS body net) around the PMOS part, and a substrate ring (p+ tap, tied to the
    NMOS body net) around everything. The row leaves room between its NMOS and PMOS parts for
    the N-well ring. One Block: the row's pins and the rings' ties, the N-well ring's NWell (it
    covers the PMOS part's), the row's devices (the rings have none)."""
    pbody = {d.nets[3] for d in devs if d.kind == "pmos"}
    nbody = {d.nets[3] for d in devs if d.kind == "nmos"}
    if len(nbody) > 1:
        raise ValueError(f"NMOS bodies {sorted(nbody)}: one substrate ring ties one net")
    nring = GuardRing("n", next(iter(pbody))) if pbody else None
    gap = max(WELL_GAP, nring.outset() + NWELL_CLEAR) if nring else WELL_GAP
    row = device_row(ly, f"{name}_row", devs, groups, well_gap=gap)
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
    pins, wells = list(row.pins), list(row.nwell)
    bb = row.cell.dbbox()
    inner = Rect(bb.left, bb.bottom, bb.right, bb.top)
    if nring:
        nb = nring.layout(ly, f"{name}_nwell_ring", row.marks["pmos"])
        cell.insert(db.CellInstArray(nb.cell.cell_index(), db.Trans()))
        pins += nb.pins
        wells = nb.nwell
        o = nb.marks["outer"]
        inner = Rect(min(inner.x1, o.x1), min(inner.y1, o.y1), max(inner.x2, o.x2), max(inner.y2, o.y2))
    if nbody:
        sb = GuardRing("p", next(iter(nbody))).layout(ly, f"{name}_sub_ring", inner)
        cell.insert(db.CellInstArray(sb.cell.cell_index(), db.Trans()))
        pins += sb.pins
    return Block(cell, pins, wells, devices=list(devs), marks=row.marks)
