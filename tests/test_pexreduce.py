"""The reduced extracted view (gapass.pexreduce) and its comparison with the full network
(gapass.pexcompare).

On small networks written here: the reduction's three steps (merge within V_MERGE and R_MERGE,
each just inside and just past; star-mesh elimination, exact at DC; parallel fingers as m), and
its refusals (pins joined, a node without a voltage, a garbled .op rawfile). On the build that
`make test` makes first: every figure of the reduced view within its tolerance of the full
network's, at typical (every bench) and at each binding row's worst extracted corner (that row's
benches); the load path's resistance at x2 moves load regulation far past that tolerance; the
comparison fails a figure just past its tolerance on either side, one figure of many, and a
figure missing on either side; through make, a missing full network stops `make pexcompare`."""
import os
import shutil
import subprocess
import sys

import pytest

from gapass import pexcompare, pexreduce
from gapass.bench import spec_settings
from gapass.design import ROOT, default_size, load_spec
from gapass.ldo import Ldo
from gapass.pexreduce import R_MERGE, V_MERGE, ReduceError, reduce_network
from gapass.runner import run_corners
from gapass.spicetext import read_subckt, spice_number

SIZE = default_size()
TOP = Ldo(SIZE).name
JOBS = int(os.environ.get("JOBS") or os.cpu_count() or 2)

PMOS = "sg13_lv_pmos ad=1p as=0.5p l=0.13u pd=4u ps=2u w=5u"


def net(*lines, pins="VIN VOUT VREF VSS"):
    return "\n".join([f".subckt blk {pins}", *lines, ".ends blk"]) + "\n"


def parsed(text):
    sub = read_subckt(text, "blk")
    res = {tuple(sorted(e.nodes)): spice_number(e.toks[3]) for e in sub.devices() if e.kind == "r"}
    caps = {tuple(sorted(e.nodes)): spice_number(e.toks[3]) for e in sub.devices() if e.kind == "c"}
    devs = [e for e in sub.devices() if e.kind == "x"]
    return res, caps, devs


def volts_of(text, v=None):
    """Every node far from every other (nothing merges) unless given."""
    sub = read_subckt(text, "blk")
    nodes = sorted({n for e in sub.devices() for n in e.nodes} | set(sub.pins))
    out = {n: [i * 1e-3, i * 2e-3] for i, n in enumerate(nodes)}
    out.update(v or {})
    return out


# ---- the reduction's steps ----

def test_series_resistors_of_inner_nodes_become_one():
    text = net("X0 VIN.t1 g VOUT VIN " + PMOS, "R0 VIN VIN.n1 1", "R1 VIN.n1 VIN.n2 2", "R2 VIN.n2 VIN.t1 3",
               "C0 VIN.n1 VSS 2f", "C1 VIN.n2 VSS 4f")
    out, counts = reduce_network(text, "blk", volts_of(text))
    res, caps, _ = parsed(out)
    assert res == {("VIN", "VIN.t1"): pytest.approx(6.0)}
    # each inner node's capacitance goes to its neighbours by conductance: none is lost
    assert sum(caps.values()) == pytest.approx(6e-15)
    assert counts["full"]["R"] == 3 and counts["reduced"]["R"] == 1


def test_star_node_elimination_is_exact_at_dc():
    # inner node n1 joined to three terminals: a delta of g_i g_j / sum g
    text = net("X0 VIN.t1 g VOUT.t1 VIN " + PMOS, "X1 VIN.t2 g VOUT.t1 VIN " + PMOS,
               "R0 VIN VIN.n1 1", "R1 VIN.n1 VIN.t1 2", "R2 VIN.n1 VIN.t2 4")
    out, _ = reduce_network(text, "blk", volts_of(text))
    res, _, _ = parsed(out)
    g = {"VIN": 1.0, "VIN.t1": 0.5, "VIN.t2": 0.25}
    gs = sum(g.values())
    assert set(res) == {("VIN", "VIN.t1"), ("VIN", "VIN.t2"), ("VIN.t1", "VIN.t2")}
    for (a, b), r in res.items():
        assert r == pytest.approx(gs / (g[a] * g[b]))


@pytest.mark.parametrize("span, merged", [(0.98 * V_MERGE, True), (1.02 * V_MERGE, False)])
def test_nodes_merge_within_the_voltage_bound_only(span, merged):
    text = net("X0 VOUT.t1 g VIN VIN " + PMOS, "X1 VOUT.t2 g2 VIN VIN " + PMOS, "R0 VOUT.t1 VOUT.t2 1")
    v = volts_of(text, {"VOUT.t1": [0.9, 0.9], "VOUT.t2": [0.9, 0.9 + span]})
    out, _ = reduce_network(text, "blk", v)
    res, _, devs = parsed(out)
    assert (res == {}) is merged
    assert ("VOUT.t2" not in {n for d in devs for n in d.nodes}) is merged


@pytest.mark.parametrize("ohms, merged", [(0.98 * R_MERGE, True), (1.02 * R_MERGE, False)])
def test_nodes_merge_within_the_resistance_bound_only(ohms, merged):
    # a gate net: no DC current, one potential; what it may short is bounded by R_MERGE
    text = net("X0 VOUT g.t1 VIN VIN " + PMOS, "X1 VOUT g.t2 VIN VIN " + PMOS,
               f"R0 g.t1 g.n1 {ohms / 2}", f"R1 g.n1 g.t2 {ohms / 2}")
    v = volts_of(text, {n: [0.3, 0.2] for n in ("g.t1", "g.n1", "g.t2")})
    out, _ = reduce_network(text, "blk", v)
    res, _, devs = parsed(out)
    assert (res == {}) is merged
    # merged: both fingers on one gate node, so one instance with m=2
    assert (len(devs) == 1 and devs[0].toks[-1] == "m=2") is merged


def test_a_group_grows_only_while_its_whole_span_stays_in_bound():
    # three nodes in a chain, each step 0.6 V_MERGE: one merge, not two (the span would be 1.2)
    text = net("X0 VOUT.t1 g VIN VIN " + PMOS, "X1 VOUT.t2 g2 VIN VIN " + PMOS, "X2 VOUT.t3 g3 VIN VIN " + PMOS,
               "R0 VOUT.t1 VOUT.t2 1", "R1 VOUT.t2 VOUT.t3 1")
    step = 0.6 * V_MERGE
    v = volts_of(text, {"VOUT.t1": [0.9, 0.9], "VOUT.t2": [0.9, 0.9 + step], "VOUT.t3": [0.9, 0.9 + 2 * step]})
    res, _, _ = parsed(reduce_network(text, "blk", v)[0])
    assert len(res) == 1


def test_parallel_fingers_become_one_instance_read_in_either_orientation():
    # X1 is X0 with drain and source (and their areas) swapped; X2 differs in L
    text = net("X0 VIN g VOUT VIN sg13_lv_pmos ad=1p as=0.5p l=0.13u pd=4u ps=2u w=5u",
               "X1 VOUT g VIN VIN sg13_lv_pmos ad=0.5p as=1p l=0.13u pd=2u ps=4u w=5u",
               "X2 VIN g VOUT VIN sg13_lv_pmos ad=1p as=0.5p l=0.14u pd=4u ps=2u w=5u")
    _, _, devs = parsed(reduce_network(text, "blk", volts_of(text))[0])
    assert sorted(d.toks[-1] for d in devs) == ["m=1", "m=2"]


def test_dummies_group_by_net_and_working_devices_by_node():
    # two dummies (drain = source net) on different VOUT nodes: one instance; two working
    # fingers on different VOUT nodes: two
    text = net("X0 VOUT.t1 VIN VOUT.t1 VIN " + PMOS, "X1 VOUT.t2 VIN VOUT.t2 VIN " + PMOS,
               "X2 VOUT.t1 g VIN VIN " + PMOS, "X3 VOUT.t2 g VIN VIN " + PMOS,
               "R0 VOUT VOUT.t1 1", "R1 VOUT VOUT.t2 1")
    _, _, devs = parsed(reduce_network(text, "blk", volts_of(text))[0])
    dummies = [d for d in devs if d.nodes[1] == "VIN"]
    assert [d.toks[-1] for d in dummies] == ["m=2"] and dummies[0].nodes[0] == "VOUT.t1"
    assert len(devs) == 3


def test_two_pins_joined_by_resistors_are_refused():
    text = net("X0 VIN g VOUT VIN " + PMOS, "R0 VIN VOUT 0.001")
    with pytest.raises(ReduceError, match="pins"):
        reduce_network(text, "blk", volts_of(text, {"VIN": [1.0, 1.0], "VOUT": [1.0, 1.0]}))


@pytest.mark.parametrize("line, says", [("R0 VIN VIN.t1 0", "positive value"), ("R0 VIN VIN.t1 -1", "positive value"),
                                         ("C0 VIN.t1 VSS", "capacitor without a value"),
                                         ("L0 VIN VIN.t1 1n", "does not know")])
def test_an_element_it_cannot_read_is_refused(line, says):
    text = net("X0 VIN.t1 g VOUT VIN " + PMOS, line)
    with pytest.raises(ReduceError, match=says):
        reduce_network(text, "blk", volts_of(text))


def test_a_node_without_a_voltage_is_refused():
    text = net("X0 VIN.t1 g VOUT VIN " + PMOS, "R0 VIN VIN.t1 1")
    v = volts_of(text)
    del v["VIN.t1"]
    with pytest.raises(ReduceError, match="no operating-point voltage for node VIN.t1"):
        reduce_network(text, "blk", v)


@pytest.mark.parametrize("body", ["", "Variables:\n\t0\tv(a)\tvoltage\nValues:\n", "garbage\n"])
def test_a_truncated_or_garbled_op_rawfile_is_refused(tmp_path, body):
    p = tmp_path / "op.raw"
    p.write_text(body)
    with pytest.raises(ReduceError, match="not a whole .op rawfile"):
        pexreduce.read_raw_op(p)


# ---- the comparison ----

def rec(name, value, unit="mV", corner="typical"):
    return dict(name=name, value=value, unit=unit, corner=corner)


@pytest.mark.parametrize("unit, base", [("V", 0.9), ("mV", 1.3), ("uA", 31.0), ("dB", 55.0), ("deg", 56.0),
                                        ("Hz", 6.3e6), ("1", 0.66)])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_fails_just_past_each_tolerance_on_each_side(unit, base, sign):
    tabs, trel = pexcompare.tolerance_of(unit)
    tol = max(tabs, trel * abs(base))
    full = [rec("x", base, unit)]
    _, bad = pexcompare.compare(full, [rec("x", base + sign * 0.98 * tol, unit)])
    assert not bad
    _, bad = pexcompare.compare(full, [rec("x", base + sign * 1.02 * tol, unit)])
    assert len(bad) == 1 and "differ by" in bad[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_fails_one_figure_of_many_just_past_on_either_side(sign):
    full = [rec(f"f{i}", 1.0, corner=c) for i in range(4) for c in ("typical", "w1")]
    red = [dict(r) for r in full]
    tol = pexcompare.tolerance_of("mV")[0]
    for r in red:
        r["value"] += sign * 0.98 * tol          # every other figure just inside
    red[5]["value"] = 1.0 + sign * 1.02 * tol
    _, bad = pexcompare.compare(full, red)
    assert len(bad) == 1 and bad[0].startswith(f"{red[5]['corner']}: {red[5]['name']}")


def test_comparison_fails_a_figure_missing_on_either_side():
    full = [rec(f"f{i}", 1.0, corner=c) for i in range(4) for c in ("typical", "w1")]
    _, bad = pexcompare.compare(full[1:], full)
    assert bad == [f"{full[0]['corner']}: {full[0]['name']} measured on the reduced view only"]
    _, bad = pexcompare.compare(full, full[1:])
    assert bad == [f"{full[0]['corner']}: {full[0]['name']} measured on the full network only"]
    red = [dict(r) for r in full]
    red[2]["value"] = None
    assert len(pexcompare.compare(full, red)[1]) == 1


def test_a_unit_without_a_tolerance_is_an_error():
    with pytest.raises(Exception, match="no tolerance"):
        pexcompare.compare([rec("x", 1.0, "ns")], [rec("x", 1.0, "ns")])


def test_the_closest_figure_to_its_tolerance_is_the_greatest_ratio_in_either_order():
    full = [rec("a", 1.0), rec("b", 1.0)]
    for small, big in (("a", "b"), ("b", "a")):
        red = [rec(small, 1.0 + 0.01), rec(big, 1.0 + 0.04)]
        table, _ = pexcompare.compare(full, red)
        assert pexcompare.closest(table)["name"] == big


def test_make_pexcompare_stops_without_the_full_network(tmp_path, build_netlists):
    from mainbuild import make_env
    b = tmp_path / "b"
    b.mkdir()
    shutil.copy(build_netlists[1], b / f"{TOP}.pex.spice")
    env = make_env(tmp_path)
    r = subprocess.run(["make", "-C", str(ROOT), "pexcompare", f"B={b}", "JOBS=1",
                        f"--old-file={b / f'{TOP}.pex.spice'}", f"--old-file=reports/{SIZE}/worst_corners.yaml"],
                       env=env, capture_output=True, text=True, timeout=300)
    assert r.returncode != 0
    assert f"pexcompare: no netlist {b / f'{TOP}.pexfull.spice'}" in r.stdout + r.stderr
    assert not (b / "corners" / "pexcompare.json").exists()


# ---- on the build ----

def test_the_tolerances_are_the_ones_the_comparison_uses_for_every_unit_of_the_spec():
    units = set(spec_settings()["unit"].values()) | {"Hz"}
    assert units <= set(pexcompare.TOLERANCE)


@pytest.fixture(scope="module")
def build_netlists(main_build):
    """The real design's extraction (build/<size>, which `make test` makes first)."""
    b = main_build("pex")
    return b / f"{TOP}.pexfull.spice", b / f"{TOP}.pex.spice"


def test_reduced_view_agrees_with_the_full_network_at_typical_and_each_rows_worst_corner(build_netlists, tmp_path):
    full, red = build_netlists
    spec = load_spec()
    ss = spec_settings(spec)
    points = pexcompare.plan_points(SIZE, spec)
    assert points[0][0] == "typical" and points[0][2] is None
    rows = {r["row"] for r in __import__("gapass.corners", fromlist=["load_report"]).load_report(SIZE)["rows"]
            if r["view"] == "extracted" and r["binding"]}
    assert len(points) >= 2 and rows
    imax = spec["sizes"][SIZE]["imax"]
    got = {}
    for side, n in (("full", full), ("reduced", red)):
        figs, errs = pexcompare.run_points(n, TOP, points, imax, tmp_path / side, JOBS, ss, f"test {side}")
        assert not errs, errs
        got[side] = figs
    table, bad = pexcompare.compare(got["full"], got["reduced"])
    assert not bad, bad
    # every figure a bench gives, at typical
    assert {r["name"] for r in table if r["corner"] == "typical"} >= set(ss["unit"])


def test_the_load_path_resistance_at_x2_shows_far_past_the_tolerance(build_netlists, tmp_path):
    """The full network with every resistor of the VIN and VOUT nets doubled, at typical: dropout
    (the straps' IR drop at Imax adds to it) and VOUT move by more than 20 times their tolerance,
    load regulation (held by the Kelvin sense) by more than 5 times."""
    full, _ = build_netlists
    text = full.read_text().splitlines()
    out = []
    for line in text:
        t = line.split()
        if t and t[0][0] in "Rr" and all(n.split(".")[0] in ("VIN", "VOUT") for n in t[1:3]):
            t[3] = f"{2 * spice_number(t[3]):.6g}"
            line = " ".join(t)
        out.append(line)
    doubled = tmp_path / "doubled.spice"
    doubled.write_text("\n".join(out) + "\n")
    spec = load_spec()
    c = {k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"}
    imax = spec["sizes"][SIZE]["imax"]
    val = {}
    for tag, n in (("full", full), ("doubled", doubled)):
        figs, errs = run_corners(n, TOP, [("typical", c)], imax, "extracted", tmp_path / tag, jobs=JOBS,
                                 benches=["op", "dropout"])
        assert not errs, errs
        val[tag] = {f["name"]: f["value"] for f in figs}
    for name, unit, times in (("dropout", "mV", 20), ("vout_imax", "V", 20), ("load_regulation", "mV", 5)):
        tol = pexcompare.tolerance_of(unit, name)[0]
        moved = abs(val["doubled"][name] - val["full"][name])
        print(f"load path resistance x2: {name} {val['full'][name]:.6g} -> {val['doubled'][name]:.6g} {unit}, "
              f"{moved / tol:.0f}x its tolerance")
        assert moved > times * tol, name


@pytest.mark.parametrize("name", sorted(pexcompare.TOLERANCE_FIGURE))
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_fails_just_past_each_figures_own_tolerance(name, sign):
    tol = pexcompare.tolerance_of("mV", name)[0]
    full = [rec(name, 1.0)]
    assert not pexcompare.compare(full, [rec(name, 1.0 + sign * 0.98 * tol)])[1]
    assert len(pexcompare.compare(full, [rec(name, 1.0 + sign * 1.02 * tol)])[1]) == 1


def test_pexcompare_stops_on_netlists_that_do_not_simulate(tmp_path):
    """Garbled netlists on both sides: every deck fails, nothing is compared, no table is written."""
    bad = tmp_path / "garbled.spice"
    bad.write_text(f".subckt {TOP} VIN VOUT VREF VSS\nX0 VIN g VOUT\n.ends {TOP}\n")
    out = tmp_path / "pexcompare.json"
    r = subprocess.run([sys.executable, "-m", "gapass.pexcompare", "--full", str(bad), "--reduced", str(bad),
                        "--subckt", TOP, "--size", SIZE, "--out", str(out), "--jobs", "2"],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert r.returncode == 1 and "nothing compared" in r.stderr, r.stderr[-2000:]
    assert not out.exists()
