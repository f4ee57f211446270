"""gapass.layout_check on synthetic layouts drawn here into tmp_path: an EA-like block (draw.mos
NMOS and PMOS) inside a substrate ring and an n-tap ring, next to a grid of pass units with a ring
of tied-off dummies (draw.mos(tie=True)); and straps and via arrays drawn as plain boxes with their
net's label. Each fault is the good layout with one thing changed, and fails with its own line."""
import json
import os
import subprocess
import sys

import klayout.db as db
import pytest
import yaml

from gapass.cells import draw
from gapass.cells.draw import LAYERS, Rect, box, cut_array
from gapass.design import ROOT, load_design, load_spec
from gapass.layout_check import Gds, Limits, check_rings, check_straps
from gapass.validate import black_factor

SIZE = "dll-2mA"
PASS = load_design(SIZE)["pass_unit"]
RING_W = 0.5


def write(ly, top, path):
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return path


def ring(cell, inner, kind, gap=None, m1_gap=None):
    """A guard ring around Rect inner: Activ RING_W wide with contacts and Metal1 along it; pSD
    over it for a substrate ring ("p"), none for an n-tap ring ("n": the caller draws the NWell).
    gap / m1_gap: a Rect cut out of every layer / of the Metal1 only."""
    ly = cell.layout()
    sub = ly.create_cell(f"ring_{kind}_{cell.cell_index()}_{len(list(cell.each_inst()))}")
    o = inner.grown(RING_W)
    for r in (Rect(o.x1, o.y1, o.x2, inner.y1), Rect(o.x1, inner.y2, o.x2, o.y2),
              Rect(o.x1, inner.y1, inner.x1, inner.y2), Rect(inner.x2, inner.y1, o.x2, inner.y2)):
        box(sub, "Activ", r)
        box(sub, "Metal1", r)
        if kind == "p":
            box(sub, "pSD", r.grown(0.03))
        cut_array(sub, "Cont", r.grown(-0.1), draw.CONT, draw.CONT_SP)
    for cut, names in ((gap, ("Activ", "Metal1", "pSD", "Cont")), (m1_gap, ("Metal1",))):
        if cut is None:
            continue
        for name in names:
            li = ly.layer(*LAYERS[name])
            keep = db.Region(sub.shapes(li))
            keep = keep.not_interacting(db.Region(draw.dbox(cut))) if name == "Cont" else keep - db.Region(draw.dbox(cut))
            sub.shapes(li).clear()
            sub.shapes(li).insert(keep)
    cell.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    return o


def place(top, blk, x, y):
    top.insert(db.CellInstArray(blk.cell.cell_index(), db.Trans(db.Point(draw.um(x), draw.um(y)))))
    return Rect(*(v for v in (blk.cell.dbbox().left + x, blk.cell.dbbox().bottom + y,
                              blk.cell.dbbox().right + x, blk.cell.dbbox().top + y)))


def layout(path, pring=True, pgap=None, pm1_gap=None, nring=True, grid=(3, 3), active=None,
           missing=(), nclear=1.0, psrc="s"):
    """The synthetic block: two NMOS and two PMOS (l 1 um) with their rings, and a grid of pass
    units (cols x rows) at x = 40, the outer ones tied off, `active` (default: the inner ones)
    working, the units in `missing` not drawn. nclear: from the PMOS outlines to the n-tap ring;
    psrc: the PMOS source net (VIN: the body tap merged under the source rail, nearer the gate)."""
    ly = draw.new_layout()
    top = ly.create_cell("T")
    ns = [place(top, draw.mos(ly, "nmos", 2.0, 1.0, 1, ("d", "g", "s", "VSS"), name=f"n{i}"), 4.0 * i, 0)
          for i in range(2)]
    ps = [place(top, draw.mos(ly, "pmos", 2.0, 1.0, 1, ("d", "g", psrc, "VIN"), name=f"p{i}"), 14.0 + 4.0 * i, 0)
          for i in range(2)]
    pin = Rect(min(r.x1 for r in ps), min(r.y1 for r in ps), max(r.x2 for r in ps), max(r.y2 for r in ps)).grown(nclear)
    well = pin.grown(RING_W + 0.5)
    box(top, "NWell", well)
    if nring:
        ring(top, pin, "n")
    if pring:
        inner = Rect(min(r.x1 for r in ns) - 1.5, well.y1 - 1.5, well.x2 + 1.5, well.y2 + 1.5)
        ring(top, inner, "p", gap=pgap, m1_gap=pm1_gap)
    cols, rows = grid
    if active is None:
        active = {(i, j) for i in range(1, cols - 1) for j in range(1, rows - 1)}
    unit_l = PASS["l"]
    for i in range(cols):
        for j in range(rows):
            if (i, j) in missing:
                continue
            nets = ("d", "g", "VIN", "VIN") if (i, j) in active else ("VIN",) * 4
            blk = draw.mos(ly, "pmos", PASS["w"], unit_l, PASS["ng"], nets, name=f"u{i}_{j}",
                           ext=0.6, tie=(i, j) not in active)
            place(top, blk, 40.0 + 3.5 * i, 8.5 * j)
    return write(ly, top, path)


def rings(path):
    return check_rings(Gds(path), PASS["l"])


def test_good_block_passes(tmp_path):
    fails, summary = rings(layout(tmp_path / "good.gds"))
    assert fails == [], fails
    assert "4 EA/bias gates ringed (2 PMOS" in summary and "9 units, 2 active gates, 8 dummy" in summary


@pytest.mark.parametrize("kw,expect", [
    (dict(pring=False), "4 of 4 EA/bias gates lie in no closed substrate (p+ tap) guard ring"),
    (dict(pgap=Rect(5.0, -10.0, 6.0, 0.0)), "4 of 4 EA/bias gates lie in no closed substrate"),
    (dict(pm1_gap=Rect(5.0, -10.0, 6.0, 0.0)), "4 of 4 EA/bias gates lie in no closed substrate"),
    (dict(nring=False), "2 of 2 EA/bias PMOS gates lie in no closed n-well (n+ tap) guard ring"),
    (dict(missing={(1, 0)}), "2 of 2 active pass gates are not enclosed by a closed ring of dummy units"),
    (dict(missing={(2, 2)}), "2 of 2 active pass gates are not enclosed by a closed ring of dummy units"),
    (dict(active={(i, j) for i in range(3) for j in range(3)}), "rings: no dummy units"),
    # 3 x 4 grid, dummies around the middle column's two units: one of them tied off too
    (dict(grid=(3, 4), active={(1, 1)}), "rings: the active pass gates' centroid"),
])
def test_ring_faults_fail(tmp_path, kw, expect):
    fails, _ = rings(layout(tmp_path / "bad.gds", **kw))
    assert len(fails) == 1 and fails[0].startswith("rings: ") and expect in fails[0], fails


def test_a_ring_near_the_devices_own_taps_passes(tmp_path):
    # 0.5 um from the PMOS outlines: the devices' tap contacts lie within 2 x CONT_REACH of the
    # ring's; they are no part of the ring and must not narrow its hole over their gates
    fails, _ = rings(layout(tmp_path / "near.gds", nclear=0.5, psrc="VIN"))
    assert fails == [], fails


def test_common_centroid_grid_passes(tmp_path):
    fails, summary = rings(layout(tmp_path / "g.gds", grid=(3, 4), active={(1, 1), (1, 2)}))
    assert fails == [] and "4 active gates" in summary, fails


def test_rings_cli(tmp_path):
    env = dict(os.environ, PDK="ihp-sg13g2")
    good, bad = layout(tmp_path / "good.gds"), layout(tmp_path / "bad.gds", nring=False, missing={(0, 1)})
    cmd = [sys.executable, "-m", "gapass.layout_check", "rings", "--size", SIZE, "--gds"]
    r = subprocess.run(cmd + [str(good)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout.startswith("layout_check rings: ok:"), r.stdout + r.stderr
    r = subprocess.run(cmd + [str(bad)], cwd=ROOT, env=env, capture_output=True, text=True)
    lines = r.stdout.splitlines()
    assert r.returncode == 1 and len(lines) == 3 and lines[-1].startswith("layout_check rings: 2 finding")
    r = subprocess.run(cmd + [str(tmp_path / "none.gds")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode == 1 and "no such GDS file" in r.stderr and "Traceback" not in r.stderr


# --- straps --------------------------------------------------------------------------------------

SPEC = load_spec()
LIM = Limits(SPEC)
IMAX = SPEC["sizes"][SIZE]["imax"] * 1e3


def test_limits_are_spec_yaml(tmp_path):
    """The check's limits are spec.yaml's kit figures times its derating factor, which is Black's
    factor from 105 C to the hottest corner; the kit's figures are those of the kit's process
    specification (SG13G2 Process Specification), section 2.15."""
    cd = yaml.safe_load((ROOT / "spec.yaml").read_text())["current_density"]
    f = cd["derating"]["factor"]
    assert LIM.factor == f == 0.50
    assert abs(black_factor(cd["derating"]["ea_ev"], cd["derating"]["black_n"], cd["quoted_at_c"],
                            max(SPEC["corner_table"]["temp_c"])) - f) < 0.005
    assert cd["quoted_at_c"] == 105 and cd["derating"]["ea_ev"] == 0.9 and cd["derating"]["black_n"] == 2
    kit = {"Metal1": (1.0, 0.36, 0.36), "Metal2": (2.0, 0.3, 0.6), "Metal3": (2.0, 0.3, 0.6),
           "Metal4": (2.0, 0.3, 0.6), "Metal5": (2.0, 0.3, 0.6), "TopMetal1": (15.0, None, None)}
    assert set(cd["metals"]) == set(kit)
    for layer, (j, w_wide, narrow) in kit.items():
        m = cd["metals"][layer]
        assert (m["ma_per_um"], m.get("w_wide_um"), m.get("narrow_ma")) == (j, w_wide, narrow)
        assert LIM.metal(layer, 2.0) == pytest.approx(f * j * 2.0)
        if w_wide:
            assert LIM.metal(layer, w_wide - 0.05) == pytest.approx(f * narrow)
    assert cd["cuts_ma"] == {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
    for layer, i in cd["cuts_ma"].items():
        assert LIM.cut(layer) == pytest.approx(f * i)


METAL_OF = {"Cont": "Metal1", "Via2": "Metal3", "TopVia1": "TopMetal1"}
CUT = {"Cont": (draw.CONT, draw.CONT_SP), "Via2": (draw.VIA, draw.VIA_SP), "TopVia1": (draw.TV1, draw.TV1_SP)}


def strap_gds(path, straps, label="VOUT"):
    """straps: (layer, Rect, axis-or-None, cuts) drawn as a box (metal) or `cuts` cuts in a row
    under a pad of the metal above; each labelled `label` on <metal>/25 (None: no label)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T")
    for layer, r, _axis, n in straps:
        metal = METAL_OF.get(layer, layer)
        if n is not None:
            size, sp = CUT[layer]
            for k in range(n):
                box(top, layer, Rect(r.x1 + 0.1 + k * (size + sp), r.y1 + 0.1, r.x1 + 0.1 + k * (size + sp) + size, r.y1 + 0.1 + size))
            box(top, metal, r)
        else:
            box(top, layer, r)
        if label:
            top.shapes(ly.layer(LAYERS[metal][0], 25)).insert(db.Text(label, db.Trans(draw.um(r.x1 + 0.05), draw.um(r.cy))))
    return write(ly, top, path)


def sidecar(path, entries, net="VOUT", **over):
    data = {"size": SIZE, "imax_mA": IMAX, "segments": [], "vias": []}
    for layer, r, axis, n, i_ma in entries:
        e = {"net": net, "layer": layer, "rect": [r.x1, r.y1, r.x2, r.y2], "current_mA": i_ma, "what": f"{layer} test"}
        if n is None:
            data["segments"].append(dict(e, axis=axis))
        else:
            data["vias"].append(e)
    data.update(over)
    path.write_text(json.dumps(data))
    return path


def straps(tmp_path, drawn, declared, label="VOUT", net="VOUT", **over):
    g = Gds(strap_gds(tmp_path / "s.gds", drawn, label))
    return check_straps(g, sidecar(tmp_path / "s.json", declared, net, **over), SIZE, SPEC)


# (layer, width drawn, axis): one per layer kind, wide and narrow; the current is 0.1 % inside
# the derated limit of the nominal width; the strap is then drawn one 5 nm grid step narrower.
@pytest.mark.parametrize("layer,w,axis", [("Metal1", 1.0, "x"), ("Metal3", 0.8, "y"), ("TopMetal1", 2.0, "x"),
                                          ("Metal4", 4.0, "y")])
def test_metal_width_just_inside_and_just_past(tmp_path, layer, w, axis):
    i_ma = 0.999 * LIM.metal(layer, w)
    r = Rect(0, 0, 20, w) if axis == "x" else Rect(0, 0, w, 20)
    ok, fails = straps(tmp_path, [(layer, r, axis, None)], [(layer, r, axis, None, i_ma)])
    assert fails == [] and len(ok) == 1 and f"width {w:.3f} um" in ok[0], ok + fails
    narrow = Rect(r.x1, r.y1, r.x2, r.y2 - 0.005) if axis == "x" else Rect(r.x1, r.y1, r.x2 - 0.005, r.y2)
    ok, fails = straps(tmp_path, [(layer, narrow, axis, None)], [(layer, r, axis, None, i_ma)])
    assert ok == [] and len(fails) == 1 and fails[0].startswith(f"FAIL VOUT {layer}") and "margin -" in fails[0]


@pytest.mark.parametrize("layer,w", [("Metal1", 0.2), ("Metal2", 0.25)])
def test_narrow_metal_limit(tmp_path, layer, w):
    """Below w_wide_um the kit's limit is a current, not a density."""
    r = Rect(0, 0, 10, w)
    for i_ma, passes in ((0.999 * LIM.metal(layer, w), True), (1.001 * LIM.metal(layer, w), False)):
        ok, fails = straps(tmp_path, [(layer, r, "x", None)], [(layer, r, "x", None, i_ma)])
        assert (fails == []) == passes and len(ok + fails) == 1


def test_a_short_notch_is_the_width(tmp_path):
    """A 0.2 um long neck in a 20 um Metal2 strap sets its width."""
    r = Rect(0, 0, 20, 1.0)
    ly_straps = [("Metal2", Rect(0, 0, 10, 1.0), "x", None), ("Metal2", Rect(10.2, 0, 20, 1.0), "x", None),
                 ("Metal2", Rect(10, 0, 10.2, 0.9), "x", None)]
    ok, fails = straps(tmp_path, ly_straps, [("Metal2", r, "x", None, 0.999 * LIM.metal("Metal2", 1.0))])
    assert len(fails) == 1 and "width 0.900 um" in fails[0]


@pytest.mark.parametrize("layer", ["Cont", "Via2", "TopVia1"])
def test_via_count_just_inside_and_just_past(tmp_path, layer):
    n = 4
    i_ma = 0.999 * n * LIM.cut(layer)
    pad = Rect(0, 0, 0.2 + n * sum(CUT[layer]), 2.0)
    ok, fails = straps(tmp_path, [(layer, pad, None, n)], [(layer, pad, None, n, i_ma)])
    assert fails == [] and len(ok) == 1 and f"{n} cuts" in ok[0], ok + fails
    ok, fails = straps(tmp_path, [(layer, pad, None, n - 1)], [(layer, pad, None, n, i_ma)])
    assert ok == [] and len(fails) == 1 and f"{n - 1} cuts" in fails[0]


def test_missing_and_misplaced_straps_fail(tmp_path):
    r, elsewhere = Rect(0, 0, 20, 1.0), Rect(0, 10, 20, 11.0)
    good = [("Metal2", r, "x", None, 0.5)]
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], [("Metal2", elsewhere, "x", None, 0.5)])
    assert len(fails) == 1 and "not drawn" in fails[0]
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], [("Metal3", r, "x", None, 0.5)])
    assert len(fails) == 1 and "not drawn" in fails[0]
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], [("Via2", r, None, 2, 0.1)])
    assert len(fails) == 1 and "no Via2 cut" in fails[0]
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], good, label="VIN")
    assert len(fails) == 1 and "is on net VIN, not VOUT" in fails[0]
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], good, label=None)
    assert len(fails) == 1 and "an unlabelled net, not VOUT" in fails[0]
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], [("Metal9", r, "x", None, 0.5)])
    assert len(fails) == 1 and "layer 'Metal9' is not one of" in fails[0]
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], [])
    assert fails[-1].endswith("no segments and no vias: nothing checked")
    ok, fails = straps(tmp_path, [("Metal2", r, "x", None)], good, imax_mA=5.0)
    assert len(fails) == 1 and "is not spec.yaml sizes.dll-2mA.imax 2 mA" in fails[0]
    g = Gds(tmp_path / "s.gds")
    ok, fails = check_straps(g, tmp_path / "absent.json", SIZE, SPEC)
    assert ok == [] and "cannot be read as JSON" in fails[0]


def test_straps_cli(tmp_path):
    r = Rect(0, 0, 20, 1.0)
    gds = strap_gds(tmp_path / "s.gds", [("Metal2", r, "x", None)])
    env = dict(os.environ, PDK="ihp-sg13g2")
    cmd = [sys.executable, "-m", "gapass.layout_check", "straps", "--gds", str(gds), "--size", SIZE, "--straps"]
    for i_ma, rc in ((0.999 * LIM.metal("Metal2", 1.0), 0), (1.001 * LIM.metal("Metal2", 1.0), 1)):
        js = sidecar(tmp_path / "s.json", [("Metal2", r, "x", None, i_ma)])
        p = subprocess.run(cmd + [str(js)], cwd=ROOT, env=env, capture_output=True, text=True)
        assert p.returncode == rc, p.stdout + p.stderr
        assert p.stdout.splitlines()[0].startswith("ok   VOUT Metal2" if rc == 0 else "FAIL VOUT Metal2")
