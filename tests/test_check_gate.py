"""The spec check fails on a figure just past each limit, on each side, for each kind of row; it
passes just inside; and it keeps the unmet list true."""
import math

import pytest

import numpy as np

from gapass.check import UNMET_TOL, evaluate, judge_mc, limit_of, mc_stats, render, render_worst, scale_of, worst_by_row
from gapass.design import load_spec

spec = load_spec()
CORNERS = list(spec["ci_corners"])
VIEWS = ["schematic", "extracted"]
EPS = 1e-3  # relative step past / inside a limit


def inside(row):
    lo, hi = limit_of(row)
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    return lo * (1 + 0.5) if lo is not None else hi * 0.5


def all_passing():
    figs = []
    for row in spec["rows"]:
        for fig in row["figures"]:
            for c in CORNERS:
                for v in VIEWS:
                    figs.append(dict(name=fig, value=inside(row), unit=row["unit"], corner=c, view=v))
    return figs


def with_value(figs, name, corner, view, value):
    out = [dict(f) for f in figs]
    for f in out:
        if (f["name"], f["corner"], f["view"]) == (name, corner, view):
            f["value"] = value
    return out


def cases():
    """(row, figure, side, value just past, value just inside) for every side of every kind."""
    for row in spec["rows"]:
        lo, hi = limit_of(row)
        for side, lim in (("low", lo), ("high", hi)):
            if lim is None:
                continue
            step = abs(lim) * EPS
            past, ins = (lim - step, lim + step) if side == "low" else (lim + step, lim - step)
            for fig in row["figures"]:
                yield pytest.param(row, fig, past, ins, id=f"{row['name']}-{row['kind']}-{fig}-{side}")


def test_every_kind_and_side_is_covered():
    kinds = {(r["kind"], s) for r in spec["rows"] for s, l in zip(("low", "high"), limit_of(r)) if l is not None}
    assert kinds == {("window", "low"), ("window", "high"), ("max", "high"), ("min", "low")}


def test_every_row_and_figure_has_its_just_past_case():
    """Every figure of every row (the rows of our own too: gain margin at no load and Imax, and
    the damping at three loads) has its case just past the limit on each of its sides."""
    ids = {p.id for p in cases()}
    for row in spec["rows"]:
        for fig in row["figures"]:
            for side, lim in zip(("low", "high"), limit_of(row)):
                assert (lim is None) != (f"{row['name']}-{row['kind']}-{fig}-{side}" in ids), (fig, side)
    for fig in ("gm_noload", "gm_imax", "damping_noload", "damping_mid", "damping_imax"):
        assert any(i.endswith(f"-{fig}-low") for i in ids), fig


@pytest.mark.parametrize("fig,past,ins", [("gm_noload", 9.99, 10.01), ("gm_imax", 9.99, 10.01),
                                          ("damping_noload", 0.4995, 0.5005), ("damping_mid", 0.4995, 0.5005),
                                          ("damping_imax", 0.4995, 0.5005)])
def test_own_rows_just_past_fail(fig, past, ins):
    """The own rows' limits written out (10 dB, 0.5): just below fails, just above passes, in both
    views, and the row is named in the failure."""
    row = next(r for r in spec["rows"] if fig in r["figures"])
    for view in VIEWS:
        _, failures = evaluate(with_value(all_passing(), fig, "typical", view, past), spec, [], CORNERS, VIEWS)
        assert len(failures) == 1 and f"binding row {row['name']} " in failures[0] and view in failures[0]
        _, failures = evaluate(with_value(all_passing(), fig, "typical", view, ins), spec, [], CORNERS, VIEWS)
        assert failures == []


def test_own_rows_print_like_the_others_and_say_so():
    table, _ = evaluate(with_value(all_passing(), "damping_mid", "typical", "schematic", 0.3), spec, [],
                        CORNERS, VIEWS)
    text = render(table)
    for name in ("gm_noload", "gm_imax", "damping"):
        row = next(r for r in spec["rows"] if r["name"] == name)
        lines = [l for l in text.splitlines() if l.split()[0] == name]
        assert len(lines) == len(row["figures"]) * len(CORNERS) * len(VIEWS)
        assert all("(own)" in l for l in lines)
    assert not any("(own)" in l for l in text.splitlines() if l.split()[0] in ("vout", "pm_noload"))
    worst = render_worst(worst_by_row(table))
    line = next(l for l in worst.splitlines() if l.startswith("damping ") and " schematic " in l)
    assert "0.3" in line and "1 of" in line and "own" in line


def test_all_inside_passes():
    table, failures = evaluate(all_passing(), spec, [], CORNERS, VIEWS)
    assert failures == []
    assert all(e["passed"] for e in table)


@pytest.mark.parametrize("row,fig,past,ins", list(cases()))
@pytest.mark.parametrize("view", VIEWS)
def test_just_past_fails_just_inside_passes(row, fig, past, ins, view):
    corner = CORNERS[-1]
    _, failures = evaluate(with_value(all_passing(), fig, corner, view, past), spec, [], CORNERS, VIEWS)
    if row["binding"]:
        assert len(failures) == 1 and row["name"] in failures[0] and corner in failures[0]
    else:
        assert failures == []  # stretch rows gate nothing
    table, failures = evaluate(with_value(all_passing(), fig, corner, view, ins), spec, [], CORNERS, VIEWS)
    assert failures == []
    past_entry = [e for e in evaluate(with_value(all_passing(), fig, corner, view, past), spec, [], CORNERS, VIEWS)[0]
                  if (e["figure"], e["corner"], e["view"]) == (fig, corner, view)][0]
    assert not past_entry["passed"] and past_entry["margin"] < 0


def iq_entry(worst, failing=1, corner="typical", view="extracted"):
    return dict(row="iq", view=view, where="corners", corner=corner, worst=worst, failing=failing, why="test")


def test_listed_miss_passes_and_listed_pass_fails():
    row = next(r for r in spec["rows"] if r["name"] == "iq")
    lo, hi = limit_of(row)
    figs = with_value(all_passing(), "iq", "typical", "extracted", hi * 1.5)
    _, failures = evaluate(figs, spec, [iq_entry(hi * 1.5)], CORNERS, VIEWS)
    assert failures == []
    _, failures = evaluate(all_passing(), spec, [iq_entry(hi * 1.5)], CORNERS, VIEWS)
    assert len(failures) == 1 and "now passes" in failures[0]


def test_a_miss_worse_than_its_entry_fails_and_a_better_one_is_out_of_date():
    row = next(r for r in spec["rows"] if r["name"] == "iq")
    _, hi = limit_of(row)
    tol = UNMET_TOL * hi
    for measured, ok, word in ((hi * 1.5 + 1.1 * tol, False, "worse"), (hi * 1.5 + 0.9 * tol, True, None),
                               (hi * 1.5 - 1.1 * tol, False, "out of date"), (hi * 1.5 - 0.9 * tol, True, None)):
        figs = with_value(all_passing(), "iq", "typical", "extracted", measured)
        _, failures = evaluate(figs, spec, [iq_entry(hi * 1.5)], CORNERS, VIEWS)
        assert (failures == []) == ok, (measured, failures)
        if word:
            assert word in failures[0]


def test_a_full_sweep_with_more_failing_corners_than_listed_fails():
    row = next(r for r in spec["rows"] if r["name"] == "iq")
    _, hi = limit_of(row)
    figs = with_value(all_passing(), "iq", "typical", "extracted", hi * 1.5)
    figs = with_value(figs, "iq", CORNERS[1], "extracted", hi * 1.2)
    _, failures = evaluate(figs, spec, [iq_entry(hi * 1.5, failing=2)], CORNERS, VIEWS, full=True)
    assert failures == []
    _, failures = evaluate(figs, spec, [iq_entry(hi * 1.5, failing=1)], CORNERS, VIEWS, full=True)
    assert len(failures) == 1 and "more than" in failures[0]
    _, failures = evaluate(figs, spec, [iq_entry(hi * 1.5, failing=3)], CORNERS, VIEWS, full=True)
    assert len(failures) == 1 and "out of date" in failures[0]
    # the short form cannot count corners: only the worst value is held against the entry
    _, failures = evaluate(figs, spec, [iq_entry(hi * 1.5, failing=1)], CORNERS, VIEWS)
    assert failures == []


def mc_records(values, name="iq", corner="typical", view="schematic"):
    spec_rows = {r["name"]: r for r in spec["rows"]}
    out = []
    for k, v in enumerate(values):
        for row in spec["rows"]:
            if not row["binding"]:
                continue
            for fig in row["figures"]:
                val = v if fig == name else inside(row)
                out.append(dict(name=fig, value=val, unit=row["unit"], corner=corner, view=view, run=k,
                                pvt=corner))
    assert name in {f for r in spec_rows.values() for f in r["figures"]}
    return out


def mc_verdict(values, unmet=(), name="iq"):
    stats = mc_stats(mc_records(values, name), spec)
    return [s for s in stats if s["row"] == next(r["name"] for r in spec["rows"] if name in r["figures"])][0], \
        judge_mc(stats, spec, list(unmet))


@pytest.mark.parametrize("row_name", ["vout", "iq", "psrr_100k", "gm_noload", "damping"])
def test_monte_carlo_rule_each_side(row_name):
    """No failing run and mean -/+ k sigma inside: holds; k sigma just past the limit, or one run
    just past it, does not."""
    row = next(r for r in spec["rows"] if r["name"] == row_name)
    fig = row["figures"][0]
    k = spec["monte_carlo"]["sigma_k"]
    lo, hi = limit_of(row)
    base = np.array([-1.0, 1.0] * 20)               # mean 0, sample sigma just over 1
    sig = base.std(ddof=1)
    for side, lim in (("low", lo), ("high", hi)):
        if lim is None:
            continue
        sgn = -1 if side == "low" else 1
        for scale, holds in ((0.99, True), (1.01, False)):
            # mean + sgn * k sigma at scale x (distance to the limit)
            d = 0.25 * scale_of(row)
            vals = lim - sgn * d + base * (d / (k * sig)) * scale
            s, failures = mc_verdict(vals, name=fig)
            assert s["holds"] == holds, (side, scale, s)
            assert (failures == []) == holds
        one_out = np.full(40, lim - sgn * 0.25 * scale_of(row))
        one_out[7] = lim + sgn * abs(lim) * 1e-3
        s, failures = mc_verdict(one_out, name=fig)
        assert not s["holds"] and s["failing"] == 1 and failures


def test_monte_carlo_unmet_entry():
    row = next(r for r in spec["rows"] if r["name"] == "iq")
    _, hi = limit_of(row)
    vals = np.full(40, hi * 0.5)
    vals[3] = hi * 1.2
    entry = dict(row="iq", view="schematic", where="mc", corner="typical", worst=hi * 1.2, failing=1, runs=40)
    assert mc_verdict(vals, [entry])[1] == []
    assert any("out of date" in f for f in mc_verdict(vals, [dict(entry, failing=2)])[1])
    assert any("worse" in f for f in mc_verdict(vals, [dict(entry, worst=hi * 1.1)])[1])
    # fewer runs than the entry's (CI's 40 of 500): only a worse value or more failing runs fail
    assert mc_verdict(vals, [dict(entry, runs=500, failing=3, worst=hi * 1.3)])[1] == []
    assert any("more than" in f for f in mc_verdict(vals, [dict(entry, runs=500, failing=0)])[1])
    ok = np.full(40, hi * 0.5) + np.linspace(-1, 1, 40)
    assert any("now holds" in f for f in mc_verdict(ok, [entry])[1])
    assert mc_verdict(ok, [dict(entry, runs=500)])[1] == []


def test_missing_figure_fails():
    figs = [f for f in all_passing() if not (f["name"] == "pm_imax" and f["corner"] == "typical")]
    _, failures = evaluate(figs, spec, [], CORNERS, VIEWS)
    assert failures and all("not measured" in f for f in failures)
    figs = with_value(all_passing(), "dropout", "typical", "schematic", math.nan)
    _, failures = evaluate(figs, spec, [], CORNERS, VIEWS)
    assert len(failures) == 1


def test_unknown_row_in_unmet_list_fails():
    _, failures = evaluate(all_passing(), spec, [dict(row="nonesuch", corner="typical", view="schematic",
                                                      where="corners")], CORNERS, VIEWS)
    assert any("nonesuch" in f for f in failures)


def test_a_check_of_one_view_holds_only_that_views_unmet_entries():
    """The schematic view alone (`make schematic-check`, before a layout exists): an entry of the
    extracted view is not held against it (no "now passes", no "not measured"), and an entry of
    one view does not excuse a miss in the other."""
    row = next(r for r in spec["rows"] if r["name"] == "iq")
    _, hi = limit_of(row)
    sch = [f for f in all_passing() if f["view"] == "schematic"]
    ext_entry = iq_entry(hi * 1.5)                                    # view: extracted
    assert evaluate(sch, spec, [ext_entry], CORNERS, ["schematic"])[1] == []
    _, failures = evaluate(sch, spec, [ext_entry], CORNERS, VIEWS)    # both views asked of the same figures
    assert failures and all("/extracted is not measured" in f for f in failures), failures
    missed = with_value(sch, "iq", "typical", "schematic", hi * 1.5)
    _, failures = evaluate(missed, spec, [ext_entry], CORNERS, ["schematic"])
    assert len(failures) == 1 and "iq misses at 1 corner(s) in the schematic view" in failures[0], failures
    assert evaluate(missed, spec, [iq_entry(hi * 1.5, view="schematic")], CORNERS, ["schematic"])[1] == []
    # Monte Carlo: the extracted view's entry (the real unmet list has one) is held only against
    # extracted runs; schematic runs that hold pass, schematic runs that miss fail
    mc_entry = dict(row="iq", view="extracted", where="mc", corner="typical", worst=hi * 1.2, failing=1, runs=40)
    holds = np.full(40, hi * 0.5) + np.linspace(-1, 1, 40)
    assert judge_mc(mc_stats(mc_records(holds), spec), spec, [mc_entry]) == []
    one_out = holds.copy()
    one_out[3] = hi * 1.2
    failures = judge_mc(mc_stats(mc_records(one_out), spec), spec, [mc_entry])
    assert len(failures) == 1 and "(schematic) does not hold" in failures[0], failures
