"""The full corner set and the CI set chosen from it: the sweep plans exactly spec.yaml's corner
table; the committed worst-corner report (make corners) names, for every binding row and view, a
corner that spec.yaml's CI set holds; the CI Monte Carlo runs at typical and at VOUT's worst
corner; the report's limits are the spec table's."""
import itertools
import re

import pytest

from gapass.check import evaluate, fmt_limit, worst_by_row
from gapass.corners import TRANSIENT_AT, all_corners, ci_gaps, load_report, parse_corner_id, transient_corners
from gapass.design import ROOT, corner_id, load_spec

spec = load_spec()
rows = {r["name"]: r for r in spec["rows"]}
SIZES_WITH_REPORT = [s for s in spec["sizes"] if (ROOT / "reports" / s / "worst_corners.yaml").exists()]
ci_ids = {corner_id(c): n for n, c in spec["ci_corners"].items()}


def test_the_sweep_plans_exactly_the_corner_table():
    t = spec["corner_table"]
    got = all_corners(spec)
    want = list(itertools.product(t["mos"], t["res"], t["cap"], t["temp_c"], t["vin"]))
    assert len(got) == len(want) == 405
    assert [(c["mos"], c["res"], c["cap"], c["temp_c"], c["vin"]) for _, c in got] == want
    assert len({cid for cid, _ in got}) == 405
    for cid, c in got[::37]:
        assert parse_corner_id(cid, spec) == c


def test_default_size_has_a_report():
    default = next(k for k, v in spec["sizes"].items() if v.get("default"))
    assert default in SIZES_WITH_REPORT


@pytest.mark.parametrize("size", SIZES_WITH_REPORT)
def test_ci_set_holds_every_binding_rows_worst_corner(size):
    rep = load_report(size)
    assert rep["corners"] == 405 and set(rep["views"]) == {"schematic", "extracted"}
    binding = [r for r in rep["rows"] if r["binding"]]
    assert {(r["row"], r["view"]) for r in binding} == {
        (n, v) for n, r in rows.items() if r["binding"] for v in ("schematic", "extracted")}
    assert ci_gaps(rep, spec["ci_corners"]) == [], "spec.yaml ci_corners lacks a row's worst corner"
    assert "typical" in spec["ci_corners"]
    # planted: the IQ corner taken out of the set, or moved by one VIN step, is a gap on both views
    # (and for every other row whose worst corner it is)
    iq_cid = next(r["corner"] for r in binding if r["row"] == "iq")
    shared = sorted((r["row"], r["view"]) for r in binding if r["corner"] == iq_cid)
    assert {("iq", "extracted"), ("iq", "schematic")} <= set(shared)
    for bad in ({k: v for k, v in spec["ci_corners"].items() if k != "iq_worst"},
                dict(spec["ci_corners"], iq_worst=dict(spec["ci_corners"]["iq_worst"], vin=1.2))):
        assert sorted(g[:2] for g in ci_gaps(rep, bad)) == shared


@pytest.mark.parametrize("size", SIZES_WITH_REPORT)
def test_report_limits_are_the_spec_tables(size):
    for r in load_report(size)["rows"]:
        assert r["limit"] == fmt_limit(rows[r["row"]]), r
        assert r["unit"] == rows[r["row"]]["unit"]


@pytest.mark.parametrize("size", SIZES_WITH_REPORT)
def test_ci_monte_carlo_runs_at_typical_and_at_vouts_worst_corner(size):
    mc = spec["monte_carlo"]
    assert mc["ci_corners"]["typical"] == "all"
    assert mc["runs"] == 500 and mc["ci_runs"] == 40     # the product brief (Requirements, 5): 40, 500
    for r in load_report(size)["rows"]:
        if r["row"] == "vout":
            name = ci_ids[r["corner"]]
            assert name in mc["ci_corners"] and "vout" in mc["ci_corners"][name], (r["view"], name)


def test_every_ci_corner_says_what_was_measured():
    for name, c in spec["ci_corners"].items():
        if name != "typical":
            assert re.search(r"\d", c["why"]), f"{name}: the reason names no measured value"


def test_worst_corner_is_the_least_margin_on_each_side():
    """The report's reading: least margin over corners, on either side of a window, min of a min
    row and max of a max row; a tie goes to the first corner by name."""
    figs = []
    for k, (v_vout, v_iq, v_psrr) in enumerate([(0.905, 50.0, 45.0), (0.884, 40.0, 41.0),
                                                (0.915, 59.0, 47.0), (0.9, 59.0, 50.0)]):
        for name, v in (("vout_noload", v_vout), ("vout_imax", 0.9), ("iq", v_iq), ("psrr_100k", v_psrr)):
            figs.append(dict(name=name, value=v, unit=next(r["unit"] for r in spec["rows"] if name in r["figures"]),
                             corner=f"c{k}", view="schematic"))
    table, _ = evaluate(figs, spec, [], None, ["schematic"])
    w = {x["row"]: x for x in worst_by_row([e for e in table if e["value"] is not None])}
    assert w["vout"]["corner"] == "c1"          # 0.884 is 2 mV from 0.882; 0.915 is 3 mV from 0.918
    assert w["iq"]["corner"] == "c2" and w["iq"]["value"] == 59.0     # the tie c2 / c3: first by name
    assert w["psrr_100k"]["corner"] == "c1"


def test_transients_run_where_the_data_names():
    figs = []
    for k in range(4):
        for name, _ in TRANSIENT_AT:
            figs.append(dict(name=name, value=10.0 + k, corner=f"c{k}", view="extracted"))
    figs.append(dict(name="pm_noload", value=1.0, corner="c3", view="extracted"))
    figs.append(dict(name="iq", value=0.5, corner="c2", view="schematic"))       # the other view
    got = transient_corners(figs, "extracted")
    assert got == ["c0", "c3"]


def quotes(text, value):
    """Whether text holds value as written to its own last digit (0.9046 for 0.90457)."""
    for m in re.finditer(r"(?<![\w.])-?\d+(?:\.(\d+))?", text):
        digits = len(m[1] or "")
        if abs(float(m[0]) - value) <= 0.5 * 10 ** -digits + 1e-12:
            return True
    return False


def test_every_ci_corners_reason_quotes_the_committed_report():
    """A CI corner's reason is what the committed report measured there: each binding row whose
    worst corner (of either view) it is has its worst value quoted in the reason."""
    rep = load_report(next(k for k, v in spec["sizes"].items() if v.get("default")))
    for r in rep["rows"]:
        if r["binding"] and r["corner"] in ci_ids:
            why = spec["ci_corners"][ci_ids[r["corner"]]]["why"]
            assert quotes(why, r["value"]), (ci_ids[r["corner"]], r["row"], r["view"], r["value"], why)


def test_quotes_reads_a_figure_to_its_last_digit():
    assert quotes("VOUT 0.9046 / 0.9044 V", 0.90457) and quotes("48.39 deg", 48.388)
    assert not quotes("VOUT 0.9046 V", 0.90439) and not quotes("52.3 deg", 48.388)
    assert not quotes("1.32 V", 132.0)
