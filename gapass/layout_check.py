"""Two layout checks on the GDS (the product brief: Acceptance, the check that finds the guard ring
around the EA and the dummy ring around the pass array; Requirements item 4, straps sized for
current density), read with klayout.db on the flattened top cell, each printing one line per
finding and exiting 1 on any:

    python -m gapass.layout_check rings  --gds G --size SIZE
    python -m gapass.layout_check straps --gds G --size SIZE --straps S.json

rings. MOS gates are GatPoly & Activ; pass gates are those whose x extent (the PCell's gate length)
equals design.yaml <size>.pass_unit.l, the others are EA/bias gates. It proves that
- every EA/bias gate lies inside the hole of a substrate ring: a closed loop of p+ tap (Activ & pSD
  outside NWell) whose Metal1 over it closes too, as does the chain of its contacts grown by
  CONT_REACH (no stretch of ring longer than 2 x CONT_REACH without a contact);
- every EA/bias gate in NWell (PMOS) also lies inside such a loop of n+ tap (Activ in NWell, no pSD);
- the pass units (Activ polygons holding pass gates) are identical; a unit is a dummy when one
  Metal1 polygon touches its poly contacts (Cont on its GatPoly, off Activ) and contacts on
  diffusion (its own S/D, or the tap under a rail: its gate is tied to a supply, so it is off); the dummies' Activ, grown along x by half the widest gap between neighbouring columns and,
  separately, along y by half the widest gap between rows (side neighbours join, diagonal ones do
  not, so a missing corner dummy fails too), merges into a ring whose hole holds every active pass
  gate; the active gates' centroid is the array's centre within CENTROID_TOL.
It does not prove that the rings are on the right nets (VSS, VIN: LVS), that they meet DRC or the
latch-up rules, that a dummy's tie goes to the right supply, or any matching beyond the centroid.

straps. The layout generator's sidecar JSON names each current-carrying strap and via array
(micrometres, top-cell coordinates; axis: the direction the current flows along the strap):
    {"size": "dll-2mA", "imax_mA": 2.0,
     "segments": [{"net": "VOUT", "layer": "Metal4", "rect": [x1, y1, x2, y2], "axis": "x",
                   "current_mA": 1.0, "what": "VOUT bus, left of the port"}, ...],
     "vias": [{"net": "VOUT", "layer": "Via3", "rect": [x1, y1, x2, y2], "current_mA": 0.4,
               "what": "..."}, ...]}
size and imax_mA must be --size's and spec.yaml's (sizes.<size>.imax). For each segment the width
of the metal drawn on that layer across the flow is measured inside the rect at several points
along it (the contiguous piece holding the rect's centre line; the narrowest counts); for each via
array the cuts inside the rect are counted. Limits are spec.yaml current_density (the kit's figures
at their temperature times the derating factor to the hottest corner). It proves that each named
strap and via array is drawn where the JSON says, on a net whose label (text on <metal>/25) is the
JSON's net, and carries its stated current within the derated limit. It does not prove that the
JSON lists every strap or that its currents are right (the generator computes them), nor anything
about AC or peak current; a strap on a net with no label connected to it fails.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from .cells.draw import LAYERS
from .design import SpecError, load_design, load_spec, shown
from .kit import KitError

CONT_REACH = 1.0       # um: contacts along a ring may be at most 2 um apart (our bound, not the kit's)
CENTROID_TOL = 0.01    # um: two manufacturing grid steps
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1"]     # connectivity bottom-up (Cont hangs on Metal1)
TEXT_DT = 25           # the kit's text datatype: <metal layer>/25


class Gds:
    """The GDS's single top cell, flattened; merged Regions by draw.LAYERS name."""

    def __init__(self, path):
        self.ly = db.Layout()
        self.ly.read(str(path))
        tops = self.ly.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells, not one")
        self.top = tops[0]
        self.ly.flatten(self.top.cell_index(), -1, True)
        self.dbu = self.ly.dbu
        self._r = {}

    def layer(self, name):
        return self.ly.find_layer(*LAYERS[name])

    def region(self, name, box=None):
        if box is None and name in self._r:
            return self._r[name]
        li = self.layer(name)
        if li is None:
            r = db.Region()
        elif box is None:
            r = db.Region(self.top.begin_shapes_rec(li))
        else:
            r = db.Region(self.top.begin_shapes_rec_touching(li, box)) & db.Region(box)
        r.merge()
        if box is None:
            self._r[name] = r
        return r

    def um(self, v):
        return v * self.dbu

    def at(self, region):
        """Where the first polygon of a region is, for a message."""
        c = next(iter(region.each())).bbox().center()
        return f"({self.um(c.x):.2f}, {self.um(c.y):.2f})"


# --- rings ---------------------------------------------------------------------------------------

def _loop_holes(g, tap, metal, cont):
    """Holes of a guard ring: where the tap, its Metal1 and its contact chain all close around.
    Only tap polygons that close a loop count: the contacts of a device's own tap inside the ring,
    within 2 x CONT_REACH of the ring's, would otherwise join the ring's chain and push its hole
    back over that device's gate."""
    tap = tap.merged().with_holes(1, None)
    m1 = tap & metal
    cuts = cont.interacting(m1) & m1
    chain = cuts.sized(round(CONT_REACH / g.dbu))
    return tap.holes() & m1.holes() & chain.merged().holes()


def _grid_gaps(boxes, axis):
    """(unit size, gaps between neighbouring columns (axis 0) or rows (axis 1)) of unit boxes, dbu."""
    twice = sorted({(b.left + b.right) if axis == 0 else (b.bottom + b.top) for b in boxes})
    size = max(b.width() if axis == 0 else b.height() for b in boxes)
    return size, [(b - a) // 2 - size for a, b in zip(twice, twice[1:])]


def check_rings(g, pass_l):
    """Findings (one line each) and a summary line."""
    out = []
    activ, poly, cont, m1 = (g.region(n) for n in ("Activ", "GatPoly", "Cont", "Metal1"))
    nwell, psd = g.region("NWell"), g.region("pSD")
    gates = (poly & activ).merged()
    n_l = round(pass_l / g.dbu)
    pgates, egates = gates.with_bbox_width(n_l, False), gates.with_bbox_width(n_l, True)
    if egates.is_empty():
        out.append("rings: no EA/bias gates (GatPoly & Activ of length other than "
                   f"pass_unit.l {pass_l} um) in the layout")
    sub = _loop_holes(g, (activ & psd) - nwell, m1, cont)
    ntap = _loop_holes(g, (activ & nwell) - psd, m1, cont)
    pmos = egates.inside(nwell)
    for what, gs, holes in (("EA/bias gates", egates, sub), ("EA/bias PMOS gates", pmos, ntap)):
        bad = gs.not_inside(holes)
        if not bad.is_empty():
            ring = "substrate (p+ tap)" if holes is sub else "n-well (n+ tap)"
            out.append(f"rings: {bad.count()} of {gs.count()} {what} lie in no closed {ring} guard "
                       f"ring with Metal1 and contacts along it; first at {g.at(bad)} um")
    summary = f"{egates.count()} EA/bias gates ringed ({pmos.count()} PMOS also in n-tap rings)"

    if pgates.is_empty():
        out.append(f"rings: no pass gates (length pass_unit.l {pass_l} um) in the layout")
        return out, summary
    units = list(activ.interacting(pgates).each())
    sizes = {(p.bbox().width(), p.bbox().height()) for p in units}
    if len(sizes) > 1:
        out.append(f"rings: the {len(units)} pass units are not identical (Activ outlines "
                   f"{sorted((g.um(w), g.um(h)) for w, h in sizes)} um)")
    ppoly = poly.interacting(pgates)
    pcont = cont.interacting(ppoly).not_interacting(activ)
    m1p = m1.interacting(pcont)
    dcont = cont.interacting(activ)      # contacts on diffusion: S/D strips and taps
    dummies, active = db.Region(), db.Region()
    for u in units:
        ur = db.Region(u)
        pc = pcont.interacting(ppoly.interacting(pgates.inside(ur)))
        tied = m1p.interacting(pc).interacting(dcont)
        (active if tied.is_empty() else dummies).insert(u)
    agates = pgates.interacting(active)
    summary += f"; pass: {len(units)} units, {agates.count()} active gates, {dummies.count()} dummy units"
    if dummies.is_empty():
        out.append(f"rings: no dummy units (pass units tied off) around the {len(units)} pass units")
        return out, summary
    if active.is_empty():
        out.append(f"rings: all {len(units)} pass units are tied off: no active pass device")
        return out, summary
    boxes = [u.bbox() for u in units]
    grow = []
    for axis in (0, 1):
        size, gaps = _grid_gaps(boxes, axis)
        if gaps and max(gaps) >= size + 2 * min(gaps):
            out.append(f"rings: pass grid {'column' if axis == 0 else 'row'} gaps "
                       f"{g.um(min(gaps)):.3f}-{g.um(max(gaps)):.3f} um differ by more than a unit: "
                       "a missing dummy could not be told from a wide gap")
        grow.append(max(gaps) // 2 + 1 if gaps else 0)      # 1 nm past half the gap: they overlap
    ring = dummies.sized(grow[0], 0, 2) + dummies.sized(0, grow[1], 2)   # side neighbours only
    bad = agates.not_inside(ring.merged().holes())
    if not bad.is_empty():
        out.append(f"rings: {bad.count()} of {agates.count()} active pass gates are not enclosed by "
                   f"a closed ring of dummy units (grown {g.um(grow[0]):.3f} x {g.um(grow[1]):.3f} um "
                   f"to bridge the grid's gaps); first at {g.at(bad)} um")
    cx = sum(p.bbox().center().x for p in agates.each()) / agates.count()
    cy = sum(p.bbox().center().y for p in agates.each()) / agates.count()
    c = pgates.bbox().center()
    off = math.hypot(g.um(cx - c.x), g.um(cy - c.y))
    if off > CENTROID_TOL:
        out.append(f"rings: the active pass gates' centroid ({g.um(cx):.3f}, {g.um(cy):.3f}) um lies "
                   f"{off:.3f} um from the array's centre ({g.um(c.x):.3f}, {g.um(c.y):.3f}) "
                   f"(tolerance {CENTROID_TOL} um): not common-centroid")
    return out, summary


# --- straps --------------------------------------------------------------------------------------

class Limits:
    """spec.yaml current_density, derated: metal(layer, w_um) -> mA, cut(layer) -> mA a cut."""

    def __init__(self, spec):
        cd = spec["current_density"]
        self.factor = cd["derating"]["factor"]
        self.quoted_at_c = cd["quoted_at_c"]
        self.metals, self.cuts = cd["metals"], cd["cuts_ma"]

    def metal(self, layer, w):
        m = self.metals[layer]
        if "w_wide_um" in m and w <= m["w_wide_um"]:
            return self.factor * m["narrow_ma"]
        return self.factor * m["ma_per_um"] * w

    def cut(self, layer):
        return self.factor * self.cuts[layer]


def _nets(g):
    """Metal-stack connectivity with the labels on <metal>/25: {layer name: l2n Region}, l2n."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(g.ly, g.top, []))
    lay = {}
    for name in ["Cont"] + STACK:
        li = g.layer(name)
        lay[name] = l2n.make_layer(li if li is not None else g.ly.layer(*LAYERS[name]), name)
        l2n.connect(lay[name])
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["Cont"], lay["Metal1"])
    for name in STACK[::2]:
        t = l2n.make_text_layer(g.ly.layer(LAYERS[name][0], TEXT_DT), name + ".text")
        l2n.connect(lay[name], t)
    l2n.extract_netlist()
    return lay, l2n


def _net_at(lay, l2n, layer, x, y):
    n = l2n.probe_net(lay[layer], db.DPoint(x, y))
    return set(n.expanded_name().split(",")) if n is not None and n.name else set()


def _entry(e, kind, i, limits):
    """The JSON entry's fields, or a ValueError naming what is wrong."""
    where = f"{kind}[{i}]"
    if not isinstance(e, dict):
        raise ValueError(f"{where}: {e!r} is not an object")
    names = limits.metals if kind == "segments" else limits.cuts
    if e.get("layer") not in names:
        raise ValueError(f"{where}: layer {e.get('layer')!r} is not one of {', '.join(names)}")
    r = e.get("rect")
    if not (isinstance(r, list) and len(r) == 4 and all(isinstance(v, (int, float)) for v in r)
            and r[0] < r[2] and r[1] < r[3]):
        raise ValueError(f"{where}: rect {r!r} is not [x1, y1, x2, y2] with x1 < x2, y1 < y2")
    if not isinstance(e.get("net"), str) or not e["net"]:
        raise ValueError(f"{where}: net {e.get('net')!r} is not a net name")
    i_ma = e.get("current_mA")
    if not isinstance(i_ma, (int, float)) or isinstance(i_ma, bool) or not i_ma >= 0:
        raise ValueError(f"{where}: current_mA {i_ma!r} is not a current >= 0")
    if kind == "segments" and e.get("axis") not in ("x", "y"):
        raise ValueError(f"{where}: axis {e.get('axis')!r} is not 'x' or 'y'")
    return f"{e['net']} {e['layer']} {e.get('what') or where}", db.DBox(*r)


def _width(g, layer, box, axis):
    """(narrowest width in um, sample count, where, a point on the metal) of the metal across the
    flow inside box, or (None, n, where, None) where the centre line has no metal. Samples: between
    each pair of neighbouring vertex coordinates of the metal along the flow, and 2 nm either side
    of each, so every notch of a Manhattan strap is measured, however short; and evenly along it."""
    ib = box.to_itype(g.dbu)
    metal = g.region(layer, ib)
    lo, hi = (ib.left, ib.right) if axis == "x" else (ib.bottom, ib.top)
    mid = (ib.bottom + ib.top) // 2 if axis == "x" else (ib.left + ib.right) // 2
    ks = {lo, hi} | {(pt.x if axis == "x" else pt.y) for p in metal.each() for e in p.each_edge() for pt in (e.p1,)}
    ks = sorted(k for k in ks if lo <= k <= hi)
    n = min(200, max(5, math.ceil(g.um(hi - lo))))          # and evenly, at least every um
    samples = sorted({(a + b) // 2 for a, b in zip(ks, ks[1:])} | {k + d for k in ks[1:-1] for d in (-2, 2)}
                     | {lo + round((k + 0.5) * (hi - lo) / n) for k in range(n)})
    best, pt = None, None
    for s in samples:
        probe = db.Box(s - 1, ib.bottom, s + 1, ib.top) if axis == "x" else db.Box(ib.left, s - 1, ib.right, s + 1)
        span = None
        for p in (metal & db.Region(probe)).merged().each():
            b = p.bbox()
            a, z = (b.bottom, b.top) if axis == "x" else (b.left, b.right)
            if a <= mid <= z:
                span = (a, z)
        at = (s, mid) if axis == "x" else (mid, s)
        if span is None:
            return None, len(samples), at, None
        if best is None or span[1] - span[0] < best[0]:
            best = (span[1] - span[0], at)
        pt = pt or at
    return g.um(best[0]), len(samples), best[1], pt


def check_straps(g, straps_path, size, spec):
    """(lines, failures): one line per strap or via array, and the failing ones."""
    lines, fails = [], []
    try:
        data = json.loads(Path(straps_path).read_text())
    except (OSError, ValueError) as e:
        return [], [f"straps: {straps_path}: cannot be read as JSON ({type(e).__name__}: {e})"]
    if not isinstance(data, dict):
        return [], [f"straps: {straps_path}: not a JSON object"]
    imax = spec["sizes"][size]["imax"] * 1e3
    if data.get("size") != size:
        fails.append(f"straps: {straps_path}: size {data.get('size')!r} is not {size!r}")
    if not isinstance(data.get("imax_mA"), (int, float)) or abs(data["imax_mA"] - imax) > 1e-9 * imax:
        fails.append(f"straps: {straps_path}: imax_mA {data.get('imax_mA')!r} is not spec.yaml "
                     f"sizes.{size}.imax {imax:g} mA")
    segs, vias = data.get("segments") or [], data.get("vias") or []
    if not isinstance(segs, list) or not isinstance(vias, list) or not segs + vias:
        return lines, fails + [f"straps: {straps_path}: no segments and no vias: nothing checked"]
    limits = Limits(spec)
    lay, l2n = _nets(g)
    for kind, entries in (("segments", segs), ("vias", vias)):
        for i, e in enumerate(entries):
            try:
                name, box = _entry(e, kind, i, limits)
            except ValueError as err:
                fails.append(f"straps: {straps_path}: {err}")
                continue
            layer, i_ma = e["layer"], e["current_mA"]
            if kind == "segments":
                w, n, at, pt = _width(g, layer, box, e["axis"])
                if w is None:
                    fails.append(f"FAIL {name}: no {layer} across the strap's centre line at "
                                 f"({g.um(at[0]):.3f}, {g.um(at[1]):.3f}) um: not drawn")
                    continue
                lim = limits.metal(layer, w)
                wmin = limits.metals[layer].get("w_min_um", 0.0)
                txt = (f"{name}: width {w:.3f} um (narrowest of {n} samples), {i_ma:.3f} mA, "
                       f"{i_ma / w:.3f} mA/um, limit {lim / w:.3f} mA/um ({lim:.3f} mA)")
                probe = (g.um(pt[0]), g.um(pt[1]))
                short = w < wmin - 1e-6
            else:
                cuts = g.region(layer, box.to_itype(g.dbu).enlarged(1, 1)).inside(db.Region(box.to_itype(g.dbu)))
                n = cuts.count()
                if n == 0:
                    fails.append(f"FAIL {name}: no {layer} cut inside {list(e['rect'])} um: not drawn")
                    continue
                lim = limits.cut(layer) * n
                c = next(iter(cuts.each())).bbox().center()
                probe = (g.um(c.x), g.um(c.y))
                txt = (f"{name}: {n} cuts, {i_ma:.3f} mA, {i_ma / n:.3f} mA a cut, "
                       f"limit {lim / n:.3f} mA a cut ({lim:.3f} mA)")
                short = False
            txt += f", margin {100 * (lim - i_ma) / lim:+.1f} %"
            got = _net_at(lay, l2n, layer, *probe)
            if e["net"] not in got:
                fails.append(f"FAIL {name}: the {layer} at ({probe[0]:.3f}, {probe[1]:.3f}) um is on "
                             f"{'net ' + ','.join(sorted(got)) if got else 'an unlabelled net'}, not {e['net']}")
            elif short:
                fails.append(f"FAIL {txt}: narrower than the kit's {wmin} um")
            elif i_ma > lim:
                fails.append(f"FAIL {txt}")
            else:
                lines.append(f"ok   {txt}")
    return lines, fails


# --- command line --------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gapass.layout_check", description=__doc__.split("\n")[0])
    ap.add_argument("check", choices=("rings", "straps"))
    ap.add_argument("--gds", required=True)
    ap.add_argument("--size", required=True)
    ap.add_argument("--straps", help="the generator's sidecar JSON (straps)")
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        design = load_design(a.size)
        if not Path(a.gds).is_file():
            raise ValueError(f"{a.gds}: no such GDS file")
        g = Gds(a.gds)
        if a.check == "rings":
            fails, summary = check_rings(g, design["pass_unit"]["l"])
            lines = []
        else:
            if not a.straps:
                raise ValueError("straps: --straps S.json is required")
            lines, fails = check_straps(g, a.straps, a.size, spec)
            summary = (f"{len(lines)} straps and via arrays within spec.yaml current_density "
                       f"(x {spec['current_density']['derating']['factor']} derated from "
                       f"{spec['current_density']['quoted_at_c']} C)")
    except (SpecError, KitError, ValueError, RuntimeError) as e:
        print(e, file=sys.stderr)
        return 1
    for line in lines + fails:
        print(line)
    if fails:
        print(f"layout_check {a.check}: {len(fails)} finding(s) in {shown(a.gds)}")
        return 1
    print(f"layout_check {a.check}: ok: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
