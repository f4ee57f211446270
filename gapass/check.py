"""Spec check: every measured figure against the spec table, one printed table, one verdict.

Scopes: the CI short form (spec.yaml's ci_corners), the full corner sweep (`make corners`, every
corner of the table: --full) and Monte Carlo (--mc: statistics per row, view and corner).
Views (--views): both by default (the sign-off, `make check`); `--views schematic` is the
pre-layout check (`make schematic-check`: a change of the circuit held against the spec table
before its layout is drawn). A check of one view judges that view's figures and holds only that
view's unmet entries against them: the other view's entries are printed, marked as not checked,
and neither pass nor fail it.

The unmet list (unmet.yaml) holds two lists. `misses` names each binding miss: row, view, where
(corners | mc), the worst corner (for mc: the Monte Carlo corner), the worst value there, and how
many corners (runs) fail. `not_built` names each deliverable of spec.yaml not built yet (for which
sizes, and why): it is printed with the misses and held against spec.yaml by gapass.deliverables.
Verdict rules:
- a binding miss that is not listed fails; so does one worse than its entry (its worst value past
  the entry's by more than UNMET_TOL of the row's scale), or, in a full sweep, at more corners
  (runs) than listed;
- an entry whose scope was measured (its corner was run; for mc, at least its number of runs) and
  whose row now passes fails ("take it off"), and so does one that no longer tells the measured
  truth (another worst value, or, in a full sweep, another count): the list stays true;
- a binding figure that was not measured fails (nothing is skipped but the unmet list);
- stretch rows are printed and gate nothing.
Rows of our own (spec.yaml `source: own`) are judged, printed and gate like every other row; the
tables mark their limit "(own)".
A row holds under mismatch when no run fails (failing_runs_max) and mean -/+ sigma_k sigma lies
inside its limit (spec.yaml monte_carlo).

A check that cannot read its input fails with one line and a non-zero exit, never a pass: no
input at all, a figures file that is missing, unreadable or empty, a missing or garbled unmet.yaml,
a Monte Carlo file with fewer runs than its scope asks (--mc-scope ci: monte_carlo.ci_runs at its
ci_corners; full: monte_carlo.runs at typical and each binding row's worst corner of the committed
report) or without every figure of its rows in every run, and in a full sweep a corner of the
table that was not run.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from .design import ROOT, SpecError, load_spec
from .procs import write_whole

UNMET = ROOT / "unmet.yaml"
VIEWS = ("schematic", "extracted")
# An unmet entry's worst value holds to this fraction of the row's scale (the half window, or
# the limit): room for the entry's rounding and for the last digits of another machine, far
# below any change of the circuit worth a look.
UNMET_TOL = 2e-3


def limit_of(row):
    """(lo, hi) in the row's unit; None for an open side: the specification's limit."""
    lim = row["limit"]
    if row["kind"] == "window":
        half = lim["nominal"] * lim["tol_pct"] / 100.0
        return lim["nominal"] - half, lim["nominal"] + half
    if row["kind"] == "max":
        return None, float(lim)
    if row["kind"] == "min":
        return float(lim), None
    raise SpecError(f"row {row['name']}: unknown kind {row['kind']}")


def scale_of(row):
    lo, hi = limit_of(row)
    return (hi - lo) / 2 if lo is not None and hi is not None else abs(lo if lo is not None else hi)


def judge(row, value):
    """Return (passed, margin) for one figure value in the row's unit. Margin > 0 means inside."""
    lo, hi = limit_of(row)
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return False, float("nan")
    margins = []
    if lo is not None:
        margins.append(value - lo)
    if hi is not None:
        margins.append(hi - value)
    m = min(margins)
    return m >= 0, m


def is_own(row):
    """A row of our own (spec.yaml `source: own`): a limit that the product brief (section Binding rows)
    does not give."""
    return row.get("source") == "own"


def fmt_limit(row):
    """The specification's limit in words of the row's unit (tables add "(own)" for a row of ours)."""
    lo, hi = limit_of(row)
    if lo is not None and hi is not None:
        return f"{lo:.4g}..{hi:.4g}"
    return f">={lo:.4g}" if lo is not None else f"<={hi:.4g}"


def shown_limit(e):
    """A table entry's limit as printed: marked "(own)" for a row of our own."""
    return e["limit"] + (" (own)" if e.get("own") else "")


MISS_KEYS = ("row", "view", "where", "corner", "worst", "failing")


def load_unmet(path=UNMET):
    """unmet.yaml as {misses: [...], not_built: [...]}; a missing or garbled file is a SpecError."""
    p = Path(path)
    try:
        data = yaml.safe_load(p.read_text())
    except OSError as e:
        raise SpecError(f"the unmet list {path} cannot be read ({e.strerror or e})") from None
    except yaml.YAMLError as e:
        raise SpecError(f"the unmet list {path} is not YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(data, dict) or set(data) != {"misses", "not_built"}:
        raise SpecError(f"the unmet list {path} is not a mapping of exactly misses: and not_built:")
    out = {}
    for key in ("misses", "not_built"):
        v = data[key] or []
        if not isinstance(v, list) or not all(isinstance(e, dict) for e in v):
            raise SpecError(f"the unmet list {path}: {key} is not a list of entries")
        out[key] = v
    for i, e in enumerate(out["misses"]):
        gone = [k for k in MISS_KEYS + (("runs",) if e.get("where") == "mc" else ()) if e.get(k) is None]
        if gone or e.get("where") not in ("corners", "mc"):
            raise SpecError(f"the unmet list {path}: misses[{i}] lacks {', '.join(gone) or 'where: corners | mc'}")
    for i, e in enumerate(out["not_built"]):
        if not isinstance(e.get("item"), str) or not str(e.get("why") or "").strip():
            raise SpecError(f"the unmet list {path}: not_built[{i}] needs an item and why")
        if "sizes" in e and not (isinstance(e["sizes"], list) and e["sizes"]):
            raise SpecError(f"the unmet list {path}: not_built[{i}].sizes is not a list of sizes")
    return out


def _margin(m):
    return float("-inf") if m is None or math.isnan(m) else m


def _entry_margin(row, u):
    return _margin(judge(row, u.get("worst"))[1])


def evaluate(figures, spec, unmet, corners=None, views=("schematic", "extracted"), full=False):
    """Return (table, failures) for the figures at `corners` (names; default: those in figures).
    full: the figures cover the whole corner table, so counts of failing corners are compared."""
    byname = {(f["name"], f["corner"], f["view"]): f for f in figures}
    corners = list(corners) if corners is not None else sorted({f["corner"] for f in figures})
    rows = {r["name"]: r for r in spec["rows"]}
    failures = [f"unmet list names row '{u.get('row')}', which the spec does not have" for u in unmet
                if u.get("row") not in rows]
    table = []
    for row in spec["rows"]:
        for view in views:
            for corner in corners:
                for fig in row["figures"]:
                    f = byname.get((fig, corner, view))
                    if f is None and not row["binding"]:
                        continue           # transient (stretch) benches run at some corners only
                    value = None if f is None else f["value"]
                    if f is not None and f["unit"] != row["unit"]:
                        raise SpecError(f"figure {fig} is in {f['unit']}, row {row['name']} in {row['unit']}")
                    ok, margin = judge(row, value)
                    table.append(dict(row=row["name"], figure=fig, corner=corner, view=view, value=value,
                                      pvt=(f or {}).get("pvt") or corner, unit=row["unit"],
                                      limit=fmt_limit(row), own=is_own(row),
                                      margin=margin, passed=ok, binding=row["binding"]))
    for row in spec["rows"]:
        if row["binding"]:
            for view in views:
                failures += _judge_corners(row, view, [e for e in table if e["row"] == row["name"]
                                                       and e["view"] == view], unmet, full)
    listed = {(u.get("row"), u.get("view"), u.get("where"), u.get("corner")) for u in unmet
              if u.get("where") == "corners"}
    for e in table:
        e["status"] = "pass" if e["passed"] else ("miss" if e["binding"] else "miss(stretch)")
        if not e["passed"] and e["binding"] and any(k[:3] == (e["row"], e["view"], "corners") for k in listed):
            e["status"] = "unmet"
    return table, failures


def _judge_corners(row, view, entries, unmet, full):
    name, tol = row["name"], UNMET_TOL * scale_of(row)
    missing = [e for e in entries if e["value"] is None]
    if missing:
        e = missing[0]
        return [f"binding row {name} at {e['corner']}/{view} is not measured ({e['figure']})"
                + (f" and {len(missing) - 1} more" if len(missing) > 1 else "")]
    if not entries:
        return []
    per_corner = {}
    for e in entries:
        if e["corner"] not in per_corner or e["margin"] < per_corner[e["corner"]]["margin"]:
            per_corner[e["corner"]] = e
    worst = min(per_corner.values(), key=lambda e: (e["margin"], e["corner"]))
    failing = sum(1 for e in per_corner.values() if not e["passed"])
    where = f"{worst['figure']} {worst['value']:.4g} {row['unit']} at {worst['corner']}"
    pvts = {e["pvt"] for e in per_corner.values()}
    entry = next((u for u in unmet if (u.get("row"), u.get("view"), u.get("where")) == (name, view, "corners")), None)
    if entry is None:
        if failing:
            return [f"binding row {name} misses at {failing} corner(s) in the {view} view (worst {where}) "
                    f"and is not in the unmet list"]
        return []
    lm = _entry_margin(row, entry)
    covered = entry.get("corner") in pvts
    out = []
    if failing and worst["margin"] < lm - tol:
        out.append(f"binding row {name} ({view}) is worse than its unmet entry: {where}, "
                   f"listed {entry.get('worst')}")
    if full and failing > int(entry.get("failing", 0)):
        out.append(f"binding row {name} ({view}) misses at {failing} corners, more than the "
                   f"{entry.get('failing')} its unmet entry lists")
    if out:
        return out
    if covered and not failing:
        out.append(f"unmet list holds {name} ({view}), which now passes at every corner measured "
                   f"(worst {where}): take it off")
    elif covered and (worst["margin"] > lm + tol or (full and failing != int(entry.get("failing", 0)))):
        out.append(f"unmet entry of {name} ({view}) is out of date: measured {where}, {failing} corner(s) "
                   f"failing; listed {entry.get('worst')} at {entry.get('corner')}, {entry.get('failing')}")
    return out


# --------------------------------------------------------------------------------------------
# Monte Carlo
# --------------------------------------------------------------------------------------------

def mc_stats(records, spec):
    """Per (view, corner, row): the runs, each figure's mean, sigma, min, max and k-sigma bounds,
    the failing runs, the worst run (least margin) and the verdict by spec's monte_carlo rule."""
    rule = spec["monte_carlo"]
    k, allowed = float(rule["sigma_k"]), int(rule["failing_runs_max"])
    out = []
    groups = sorted({(r["view"], r["corner"]) for r in records})
    for view, corner in groups:
        recs = [r for r in records if (r["view"], r["corner"]) == (view, corner)]
        runs = sorted({r["run"] for r in recs})
        pvt = recs[0].get("pvt") or corner
        val = {(r["name"], r["run"]): r["value"] for r in recs}
        names = {r["name"] for r in recs}
        for row in spec["rows"]:
            if not row["binding"] or not names & set(row["figures"]):
                continue                 # (a row's worst corner runs that row's benches only)
            lo, hi = limit_of(row)
            figs, bad_runs, worst = [], set(), None
            for fig in row["figures"]:
                v = [val.get((fig, n)) for n in runs]
                ok = np.array([x is not None and math.isfinite(x) for x in v])
                arr = np.array([x if o else np.nan for x, o in zip(v, ok)], dtype=float)
                for n, x in zip(runs, v):
                    passed, m = judge(row, x)
                    if not passed:
                        bad_runs.add(n)
                    m = _margin(m)
                    if worst is None or m < worst[0]:
                        worst = (m, fig, x, n)
                good = arr[ok]
                mean = float(good.mean()) if len(good) else math.nan
                sigma = float(good.std(ddof=1)) if len(good) > 1 else math.nan
                lo_k, hi_k = mean - k * sigma, mean + k * sigma
                inside = len(good) == len(runs) and (lo is None or lo_k >= lo) and (hi is None or hi_k <= hi)
                figs.append(dict(figure=fig, n=int(ok.sum()), mean=mean, sigma=sigma,
                                 min=float(good.min()) if len(good) else math.nan,
                                 max=float(good.max()) if len(good) else math.nan,
                                 lo_k=lo_k, hi_k=hi_k, k_inside=bool(inside)))
            holds = len(bad_runs) <= allowed and all(f["k_inside"] for f in figs)
            out.append(dict(view=view, corner=corner, pvt=pvt, row=row["name"], unit=row["unit"],
                            limit=fmt_limit(row), runs=len(runs), failing=len(bad_runs), figures=figs,
                            worst_margin=worst[0], worst_figure=worst[1], worst_value=worst[2],
                            worst_run=worst[3], holds=holds))
    return out


def judge_mc(stats, spec, unmet):
    """Failures of the Monte Carlo statistics against the unmet list (module doc)."""
    rows = {r["name"]: r for r in spec["rows"]}
    out = []
    for s in stats:
        row = rows[s["row"]]
        tol = UNMET_TOL * scale_of(row)
        entry = next((u for u in unmet if (u.get("row"), u.get("view"), u.get("where"), u.get("corner"))
                      == (s["row"], s["view"], "mc", s["pvt"])), None)
        what = (f"{s['failing']} of {s['runs']} runs failing, worst {s['worst_figure']} "
                f"{s['worst_value'] if s['worst_value'] is None else round(s['worst_value'], 6)} {s['unit']}")
        tag = f"{s['row']} under mismatch at {s['corner']} ({s['view']})"
        if entry is None:
            if not s["holds"]:
                out.append(f"binding row {tag} does not hold ({what}) and is not in the unmet list")
            continue
        lm, full = _entry_margin(row, entry), s["runs"] >= int(entry.get("runs", 0))
        if not s["holds"] and s["worst_margin"] < lm - tol:
            out.append(f"binding row {tag} is worse than its unmet entry: {what}; listed {entry.get('worst')}")
        if s["failing"] > int(entry.get("failing", 0)):
            out.append(f"binding row {tag}: {s['failing']} failing runs, more than the {entry.get('failing')} listed")
        if out and out[-1].startswith("binding row " + tag):
            continue
        if full and s["holds"]:
            out.append(f"unmet list holds {tag}, which now holds ({what}): take it off")
        elif full and (abs(s["worst_margin"] - lm) > tol or s["failing"] != int(entry.get("failing", 0))):
            out.append(f"unmet entry of {tag} is out of date: {what}; listed {entry.get('worst')}, "
                       f"{entry.get('failing')} of {entry.get('runs')} runs")
    return out


def render_mc(stats, spec):
    k = spec["monte_carlo"]["sigma_k"]
    head = ("view", "corner", "row", "figure", "runs", "mean", "sigma", "min", "max", f"mean-{k}s",
            f"mean+{k}s", "limit", "failing", "")
    lines = [head]
    g = lambda x: "n/a" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.5g}"
    for s in stats:
        for f in s["figures"]:
            lines.append((s["view"], s["corner"], s["row"], f["figure"], str(s["runs"]), g(f["mean"]),
                          g(f["sigma"]), g(f["min"]), g(f["max"]), g(f["lo_k"]), g(f["hi_k"]), s["limit"],
                          str(s["failing"]), "holds" if s["holds"] else "MISS"))
    w = [max(len(str(l[i])) for l in lines) for i in range(len(head))]
    return "\n".join("  ".join(str(c).ljust(w[i]) for i, c in enumerate(l)).rstrip() for l in lines)


# --------------------------------------------------------------------------------------------
# tables
# --------------------------------------------------------------------------------------------

def worst_by_row(table):
    """Per row and view: the worst entry (least margin) and how many corners fail."""
    out, keys = [], []
    for e in table:
        if (e["row"], e["view"]) not in keys:
            keys.append((e["row"], e["view"]))
    for row, view in keys:
        es = [e for e in table if (e["row"], e["view"]) == (row, view)]
        per = {}
        for e in es:
            m = _margin(e["margin"])
            if e["corner"] not in per or m < per[e["corner"]][0]:
                per[e["corner"]] = (m, e)
        m, w = min(per.values(), key=lambda p: (p[0], p[1]["corner"]))
        out.append(dict(row=row, view=view, figure=w["figure"], corner=w["corner"], pvt=w["pvt"],
                        value=w["value"], unit=w["unit"], margin=m, limit=w["limit"],
                        failing=sum(1 for mm, _ in per.values() if mm < 0), corners=len(per),
                        binding=w["binding"], own=w.get("own", False)))
    return out


def render_worst(worst):
    head = ("row", "view", "worst", "unit", "limit", "corner", "margin", "failing corners", "")
    lines = [head]
    for w in worst:
        v = "n/a" if w["value"] is None else f"{w['value']:.4g}"
        note = ("" if w["binding"] else "stretch: gates nothing") + (" (own row)" if w.get("own") else "")
        lines.append((w["row"], w["view"], v, w["unit"], w["limit"], w["corner"], f"{w['margin']:+.3g}",
                      f"{w['failing']} of {w['corners']}", note.strip()))
    wd = [max(len(str(l[i])) for l in lines) for i in range(len(head))]
    return "\n".join("  ".join(str(c).ljust(wd[i]) for i, c in enumerate(l)).rstrip() for l in lines)


def render(table):
    head = ("row", "figure", "corner", "view", "measured", "unit", "limit", "margin", "")
    lines = [head]
    for e in table:
        v = "n/a" if e["value"] is None else f"{e['value']:.4g}"
        m = "n/a" if math.isnan(e["margin"]) else f"{e['margin']:+.3g}"
        lines.append((e["row"], e["figure"], e["corner"], e["view"], v, e["unit"], shown_limit(e), m, e["status"]))
    w = [max(len(str(l[i])) for l in lines) for i in range(len(head))]
    return "\n".join("  ".join(str(c).ljust(w[i]) for i, c in enumerate(l)).rstrip() for l in lines)


def render_summary(table, corners, views=VIEWS):
    """One line per figure: each corner's value in each view checked (schematic / extracted)."""
    vals, order = {}, []
    for e in table:
        key = (e["row"], e["figure"], e["unit"], shown_limit(e))
        if key not in vals:
            vals[key] = {}
            order.append(key)
        vals[key][(e["corner"], e["view"])] = e
    short = {"schematic": "sch", "extracted": "ext"}
    head = ["figure", "unit", "limit"] + [f"{c} {' / '.join(short[v] for v in views)}" for c in corners]
    lines = [head]
    for key in order:
        cells = []
        for c in corners:
            pair = []
            for v in views:
                e = vals[key].get((c, v))
                pair.append("-" if e is None else "n/a" if e["value"] is None else
                            f"{e['value']:.4g}{'' if e['passed'] else '*'}")
            cells.append(" / ".join(pair))
        lines.append([key[1], key[2], key[3]] + cells)
    w = [max(len(l[i]) for l in lines) for i in range(len(head))]
    out = "\n".join("  ".join(c.ljust(w[i]) for i, c in enumerate(l)).rstrip() for l in lines)
    return out + "\n(* misses its limit; - not run at that corner)"


def render_unmet(unmet, spec=None, views=VIEWS):
    """The whole unmet list (load_unmet's {misses, not_built}): the measured misses, then the
    deliverables not built yet. A miss of a view this check did not measure says so."""
    from .deliverables import render_not_built
    misses, not_built = unmet["misses"], unmet["not_built"]
    if not misses and not not_built:
        return "unmet list: empty"
    out = [f"unmet list: {len(misses)} binding row(s) not yet met, {len(not_built)} item(s) not yet built "
           f"(no release while any stands)"]
    for u in misses:
        scope = (f"{u.get('failing')} of the corners" if u.get("where") == "corners"
                 else f"Monte Carlo, {u.get('failing')} of {u.get('runs')} runs")
        unchecked = "" if u.get("view") in views else f" (the {u.get('view')} view: not checked by this run)"
        out.append(f"  - not met: {u.get('row')} ({u.get('view')}): worst {u.get('worst')} at {u.get('corner')}, "
                   f"{scope} failing{unchecked}. {u.get('why', '')}".rstrip())
    if not_built:
        out += render_not_built(spec or load_spec(), not_built)
    return "\n".join(out)


def _read_json_list(path, what):
    """A JSON list of records from `path`; a missing, unreadable, garbled or empty file is an error."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as e:
        raise SpecError(f"{what} file {path} cannot be read ({e.strerror or e})") from None
    except ValueError as e:
        raise SpecError(f"{what} file {path} is not JSON ({e})") from None
    if not isinstance(data, list) or not all(isinstance(r, dict) for r in data):
        raise SpecError(f"{what} file {path} is not a list of records")
    if not data:
        raise SpecError(f"{what} file {path} holds no figures")
    keys = ("name", "value", "corner", "view") + (("run",) if what == "Monte Carlo" else ())
    for r in data:
        gone = [k for k in keys if k not in r]
        if gone:
            raise SpecError(f"{what} file {path}: a record without {', '.join(gone)}: {json.dumps(r)[:120]}")
    return data


def mc_expected(spec, scope, size=None, views=("schematic", "extracted")):
    """{(view, corner name): (runs, row names or None for every binding row)} that a Monte Carlo
    scope must hold: ci (monte_carlo.ci_corners, ci_runs) or full (typical and each binding row's
    worst corner of the committed report, monte_carlo.runs), as gapass.mc plans them."""
    mc = spec["monte_carlo"]
    out = {}
    if scope == "ci":
        for view in views:
            for name, rows in mc["ci_corners"].items():
                out[(view, name)] = (int(mc["ci_runs"]), None if rows in (None, "all") else list(rows))
        return out
    if scope == "full":
        from .mc import worst_corners_of
        for view in views:
            for name, _c, rows in worst_corners_of(size, view, spec):
                out[(view, name)] = (int(mc["runs"]), rows)
        return out
    raise SpecError(f"unknown Monte Carlo scope {scope!r} (ci or full)")


def mc_coverage(records, spec, expected=None, runs=None):
    """Failures of Monte Carlo records that do not hold what their scope asks: each expected
    (view, corner) with at least its runs and every figure of its rows (None: every binding row)
    in every run; or, with `runs`, every (view, corner) in the records with that many runs and
    every figure of each binding row measured there in every run."""
    groups = {}
    for r in records:
        groups.setdefault((r["view"], r["corner"]), []).append(r)
    binding = [r for r in spec["rows"] if r["binding"]]
    if expected is None:
        expected = {k: (runs, sorted({r["name"] for r in recs})) for k, recs in groups.items()}
        measured = lambda row, names: bool(set(row["figures"]) & set(names))
    else:
        measured = lambda row, names: names is None or row["name"] in names
    out = []
    for (view, corner), (n, names) in expected.items():
        recs = groups.get((view, corner))
        if not recs:
            out.append(f"Monte Carlo at {corner} ({view}) was not run")
            continue
        have_runs = {r["run"] for r in recs}
        if len(have_runs) < n:
            out.append(f"Monte Carlo at {corner} ({view}) holds {len(have_runs)} runs, fewer than the {n} asked")
        got = {(r["name"], r["run"]) for r in recs}
        for row in (r for r in binding if measured(r, names)):
            gone = sorted({(f, k) for f in row["figures"] for k in have_runs if (f, k) not in got})
            if gone:
                out.append(f"Monte Carlo at {corner} ({view}): row {row['name']} lacks {gone[0][0]} in run "
                           f"{gone[0][1]}" + (f" and {len(gone) - 1} more" if len(gone) > 1 else ""))
    return out


def full_coverage(figures, spec, views):
    """Failures of a full sweep that does not hold every corner of the table in every view."""
    from .corners import all_corners
    have = {(f["view"], f.get("pvt") or f["corner"]) for f in figures}
    out = []
    for view in views:
        gone = [cid for cid, _ in all_corners(spec) if (view, cid) not in have]
        if gone:
            out.append(f"the full sweep ({view}) lacks {len(gone)} corner(s) of the table, first {gone[0]}")
    return out


def propose_unmet(table, stats, spec, sweep_size=None):
    """The unmet entries that the present binding misses need, as YAML."""
    out = []
    binding = [e for e in table if e["binding"]]
    for w in worst_by_row(binding):
        if w["failing"]:
            out.append(dict(row=w["row"], view=w["view"], where="corners", corner=w["pvt"],
                            worst=round(w["value"], 6), failing=w["failing"],
                            why=f"{w['figure']} {w['value']:.4g} {w['unit']} against {w['limit']}; "
                                f"{w['failing']} of {w['corners']} corners"))
    for s in stats:
        if not s["holds"]:
            bad = [f for f in s["figures"] if not f["k_inside"]]
            k = spec["monte_carlo"]["sigma_k"]
            out.append(dict(row=s["row"], view=s["view"], where="mc", corner=s["pvt"],
                            worst=round(s["worst_value"], 6), failing=s["failing"], runs=s["runs"],
                            why=f"{s['failing']} of {s['runs']} runs outside {s['limit']}; " + "; ".join(
                                f"{f['figure']} mean {f['mean']:.4g} sigma {f['sigma']:.3g} "
                                f"({f['lo_k']:.4g}..{f['hi_k']:.4g} at {k} sigma)" for f in bad)))
    return yaml.safe_dump(out, sort_keys=False, width=200)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gapass.check", description="hold every figure against the spec table")
    ap.add_argument("figures", nargs="*", help="JSON files of figures")
    ap.add_argument("--mc", nargs="*", default=[], help="JSON files of Monte Carlo run figures")
    ap.add_argument("--mc-scope", choices=("ci", "full"),
                    help="what the Monte Carlo files must hold: ci (monte_carlo.ci_runs at its ci_corners) or "
                         "full (monte_carlo.runs at typical and each binding row's worst corner; needs --size)")
    ap.add_argument("--mc-runs", type=int, help="instead of --mc-scope: every corner in the files holds this many runs")
    ap.add_argument("--size", help="the size (for --mc-scope full: its committed worst-corner report)")
    ap.add_argument("--unmet", default=str(UNMET))
    ap.add_argument("--views", default=",".join(VIEWS),
                    help="the views to judge, comma-separated (default: both, the sign-off; schematic: "
                         "the pre-layout check, which holds only the schematic view's unmet entries)")
    ap.add_argument("--full", action="store_true", help="the figures cover the whole corner table")
    ap.add_argument("--out", help="write the table as JSON here")
    ap.add_argument("--propose-unmet", action="store_true",
                    help="print, as YAML, the unmet list that the present binding misses would need")
    a = ap.parse_args(argv)
    try:
        if not a.figures and not a.mc:
            raise SpecError("nothing to check: give figures files and/or --mc files")
        if a.mc and (a.mc_scope is None) == (a.mc_runs is None):
            raise SpecError("--mc needs exactly one of --mc-scope ci|full and --mc-runs N")
        if a.mc_runs is not None and a.mc_runs < 1:
            raise SpecError(f"--mc-runs {a.mc_runs} is not a count of runs")
        if a.mc_scope == "full" and not a.size:
            raise SpecError("--mc-scope full needs --size")
        spec = load_spec()
        unmet = load_unmet(a.unmet)
        misses = unmet["misses"]
        figures = [f for p in a.figures for f in _read_json_list(p, "figures")]
        records = [r for p in a.mc for r in _read_json_list(p, "Monte Carlo")]
        views = a.views.split(",")
        if not views or len(set(views)) != len(views) or not set(views) <= set(VIEWS):
            raise SpecError(f"--views {a.views}: give {' and/or '.join(VIEWS)}, comma-separated, each once")
        views = [v for v in VIEWS if v in views]
        corners = None if a.full else list(spec["ci_corners"])     # the short form: every CI corner
        table, failures = evaluate(figures, spec, misses, corners, views, full=a.full) if figures else ([], [])
        if a.full and figures:
            failures += full_coverage(figures, spec, views)
        if records:
            expected = mc_expected(spec, a.mc_scope, a.size, views) if a.mc_scope else None
            failures += mc_coverage(records, spec, expected, a.mc_runs)
        stats = mc_stats(records, spec) if records else []
        failures += judge_mc(stats, spec, misses)
    except SpecError as e:
        print(f"check: {e}", file=sys.stderr)
        return 1
    if a.propose_unmet:
        print(propose_unmet(table, stats, spec))
        return 0
    if table and not a.full:
        print(render(table))
        print()
        print(render_summary(table, corners, views))
        print()
    if table:
        n = len({e["corner"] for e in table})
        print(f"worst corner of each row and view ({n} corners):")
        print(render_worst(worst_by_row(table)))
        print()
    if stats:
        print(f"Monte Carlo (a row holds when no run fails and mean -/+ {spec['monte_carlo']['sigma_k']} "
              f"sigma lies inside its limit):")
        print(render_mc(stats, spec))
        print()
    print(render_unmet(unmet, spec, views))
    only = [v for v in VIEWS if v not in views]
    if only:
        print(f"\nviews checked: {', '.join(views)} only; the {', '.join(only)} view was not checked "
              f"(not the sign-off: `make check` checks both views)")
    if a.out:
        write_whole(a.out, json.dumps(dict(views=views, table=table, mc=stats, failures=failures), indent=1,
                                      default=str))
    scope = "" if not only else f" ({', '.join(views)} view only)"
    if failures:
        print(f"\nspec check FAILED{scope}:")
        for f in failures:
            print("  " + f)
        return 1
    print(f"\nspec check passed{scope}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
