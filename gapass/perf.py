"""`make perf`: where the time goes (a profile of make's CI short form and of one corner of `make
corners`, per view), and the DC/AC benches of 20 corners run batched against one process per deck.

Profile. Per view (schematic, then extracted) perf runs, into its own work folder, what `make`
runs for its figures: gapass.bench at spec.yaml's ci_corners (every bench: the DC/AC batches and
the transient decks step, startup, psrr_tran, step_g, ring) and gapass.mc --ci (ci_runs runs at
monte_carlo.ci_corners); and then what `make corners` runs at one corner, typical (gapass.corners'
DC/AC sweep, a batch of that one corner: the benches that sweep VIN, which a sweep shares between
the 3 VIN corners of a temperature, count whole here). The same units (runner.run_unit) with
`profile` set, so their decks, and only these, carry stamps (gapass.stamps says how each
process's CPU is split and what is measured how). Per row, core-seconds of:
  parse+load   process start, netlist parse and circuit build, and Monte Carlo `reset`s
  op           every operating point, with gmin stepping: .op analyses and the one each dc
               sweep, ac run and transient solves before it
  dc, ac, tran the sweeps after their operating point
  control      ngspice's control lines between analyses (alter, let, meas, wrdata) and the stamps
  py write     Python writing the decks (reading the netlist, rendering the control lines)
  py parse     Python reading the results into figures (Deck.parse, bench.figures_of); the total
               row adds the main thread's sort and the bench's cross-checks
Each row's wall time is that part alone on --jobs workers, stamps included. The figures of the
profiled runs are compared with the normal run's (--normal: make's figures_<view>.json and
mc_ci_<view>.json, when newer than the netlist) by the same measure and limit as below: the stamps
must not change a figure. The table is printed and written with the run's command, commit, date
and core count to <workdir>/perf.json.

Batched against per deck. For each netlist (schematic, then extracted view) the DC/AC benches
(bench.DCAC) run at the same 20 corners two ways on the same number of worker processes: batched
(one ngspice process per library set and temperature, every VIN corner of it in it: the way `make
corners` sweeps) and per deck (one ngspice process per bench and corner). Neither carries stamps. Each way's wall time (time.monotonic) and core-seconds (user + sys
of the ngspice children, getrusage(RUSAGE_CHILDREN) around the run; procs.run waits for every
child, so each one is counted) are printed with the ratios per-deck / batched, and beside them
this process's own CPU (writing decks, reading results), which neither figure includes.

Corners: the first 20 of spec.yaml's corner table (corners.all_corners(), table order MOS x RES x
CAP x temperature x VIN). That is what a sweep is made of: library sets of 9 corners (3
temperatures x 3 VIN) that share their MOS/RES/CAP sections; the first 20 are two whole sets and 2
corners of a third (tt/typ/typ, tt/typ/bcs, tt/typ/wcs at -40 C), so batching is measured as the
sweep uses it, partial last batch included. Every k-th corner would put nearly every corner in a
library set of its own and measure one-corner batches, which no sweep runs.

The two ways solve the same circuits with the same control lines; their figures may differ only by
the solver's starting point (a batch's process has solved other corners before, and Sparse keeps
the pivot order of its first factorization) and by ngspice's 12-digit output. A converged Newton
solution is far better than its stopping test (quadratic convergence): at these corners the two
ways' op points agreed to 1e-10 on both views, and the figures to 2.2e-7 at worst
(load_regulation_op: 0.2 nV in 0.59 mV). A figure's difference is |a - b| / max(|a|, |b|,
FLOOR[unit]): the floor keeps a figure that is the difference of two nearly equal voltages (load
and line regulation, under a mV to a few mV) from reading a sub-nV wobble as a large change.
REL_TOL = 1e-5 is 45x the largest such difference, 10 nV on a regulation figure and 9 uV on VOUT,
below any digit a spec limit uses. More than that means one way did not reach the same solution
(e.g. a noisy .dc sweep point), a bench problem rather than rounding: the run fails (exit 1), as it
does when any deck failed.

    python -m gapass.perf --netlist SCH --netlist EXT --subckt T --size S [--jobs N] --workdir D
                          [--normal BUILD] [--part profile|compare ...]
"""
import argparse
import datetime
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import procs, stamps
from .bench import DCAC, spec_settings
from .corners import all_corners
from .design import ROOT, SpecError, corner_id, load_spec
from .measure import crosscheck
from .runner import Unit, plan_jobs, report_errors, run_jobs, run_units, write_json

N_CORNERS = 20
VIEWS = ("schematic", "extracted")
WAYS = ("batched", "per-deck")
PARTS = ("profile", "compare")
REL_TOL = 1e-5
# The damping figures come from a rational fit of Zout (gapass.damping), whose model order is the
# fewest poles that reach the fit's tolerance: the ways' last-digit differences can move that
# choice by one order, and zeta by up to 0.7 % (measured at typical, Imax/2: 0.728 / 0.733).
# 2 % holds that and stays far below the 0.5 limit's scale (a bench problem moves zeta by tens
# of percent).
REL_TOL_FIT = 2e-2
FIT_FIGURES = ("damping_",)
# profile columns: ngspice's categories (stamps.CATEGORIES), then Python's
COLUMNS = (("parse_load", "parse+load"), ("op", "op"), ("dc", "dc"), ("ac", "ac"), ("tran", "tran"),
           ("noise", "noise"), ("control", "control"), ("py_write", "py write"), ("py_parse", "py parse"))


def tol_of(name):
    """The largest relative difference batched vs per-deck allowed for figure `name`."""
    return REL_TOL_FIT if name.startswith(FIT_FIGURES) else REL_TOL


FLOOR = {"mV": 1.0, "uA": 1.0, "V": 1e-3, "dB": 1.0, "deg": 1.0, "Hz": 1.0}


def perf_corners(spec=None):
    """[(corner id, corner)]: the first N_CORNERS of the corner table (see the docstring)."""
    return all_corners(spec)[:N_CORNERS]


def _cpu(who):
    r = resource.getrusage(who)
    return r.ru_utime + r.ru_stime


def run_way(netlist, subckt, corners, imax, view, workdir, jobs, ss, way):
    """One way at `corners` in one view: dict(view, way, processes, wall, core, own, figs, errors)."""
    js = plan_jobs(netlist, subckt, corners, imax, view, Path(workdir) / way, ss,
                   batched=way == "batched", benches=list(DCAC))
    c0, s0, t0 = _cpu(resource.RUSAGE_CHILDREN), _cpu(resource.RUSAGE_SELF), time.monotonic()
    figs, errors = run_jobs(js, jobs, label=f"perf {view} {way}")
    wall = time.monotonic() - t0
    core, own = _cpu(resource.RUSAGE_CHILDREN) - c0, _cpu(resource.RUSAGE_SELF) - s0
    return dict(view=view, way=way, processes=len(js), wall=wall, core=core, own=own, figs=figs,
                errors=errors)


def rel_diff(a, b, unit):
    """Difference of two values of one figure, relative to the larger (at least FLOOR[unit])."""
    if a is None or b is None:
        return 0.0 if a is None and b is None else math.inf
    return abs(a - b) / max(abs(a), abs(b), FLOOR.get(unit, 0.0), 1e-300)


def compare(figs_a, figs_b):
    """{figure name: (largest difference, corner, view, value a, value b)} over (name, corner, view,
    Monte Carlo run); a figure in one set and not the other counts as an infinite difference."""
    key = lambda f: (f["name"], f["corner"], f["view"], f.get("run", -1))
    a, b = {key(f): f for f in figs_a}, {key(f): f for f in figs_b}
    worst = {}
    for k in sorted(set(a) | set(b)):
        fa, fb = a.get(k), b.get(k)
        va, vb = (fa or {}).get("value"), (fb or {}).get("value")
        d = math.inf if fa is None or fb is None else rel_diff(va, vb, (fa or fb)["unit"])
        if k[0] not in worst or d > worst[k[0]][0]:
            worst[k[0]] = (d, k[1], k[2], va, vb)
    return worst


def finite_or_text(x):
    """x for JSON: a number, or its text when infinite or NaN."""
    return x if math.isfinite(x) else str(x)


def exceeding(worst):
    """Names of the figures in `compare`'s result past their limit (tol_of)."""
    return [n for n, w in sorted(worst.items()) if not w[0] <= tol_of(n)]


def table(runs):
    """Text: one line per view and way, the ratios per view, and the total."""
    lines = [f"{'view':<10} {'way':<9} {'processes':>9} {'wall s':>8} {'core-s':>8} {'python cpu-s':>12}"]
    for r in runs:
        lines.append(f"{r['view']:<10} {r['way']:<9} {r['processes']:>9} {r['wall']:>8.2f} {r['core']:>8.2f} "
                     f"{r['own']:>12.2f}")
    for name, rs in ratio_groups(runs):
        s = {w: (sum(r["wall"] for r in rs if r["way"] == w), sum(r["core"] for r in rs if r["way"] == w),
                 sum(r["processes"] for r in rs if r["way"] == w)) for w in WAYS}
        (wb, cb, pb), (wd, cd, pd) = s["batched"], s["per-deck"]
        lines.append(f"{name:<10} per-deck / batched: {pd} / {pb} processes, wall {wd:.2f} / {wb:.2f} s = "
                     f"{wd / max(wb, 1e-9):.2f}x, core {cd:.2f} / {cb:.2f} s = {cd / max(cb, 1e-9):.2f}x")
    return "\n".join(lines)


def ratio_groups(runs):
    groups = [(v, [r for r in runs if r["view"] == v]) for v in dict.fromkeys(r["view"] for r in runs)]
    return groups + [("total", runs)]


def ratios(runs):
    """{view or total: {wall, core}}: per-deck / batched."""
    out = {}
    for name, rs in ratio_groups(runs):
        s = {w: [sum(r[k] for r in rs if r["way"] == w) for k in ("wall", "core")] for w in WAYS}
        out[name] = dict(wall=s["per-deck"][0] / max(s["batched"][0], 1e-9),
                         core=s["per-deck"][1] / max(s["batched"][1], 1e-9))
    return out


# --------------------------------------------------------------------------------------------
# profile
# --------------------------------------------------------------------------------------------

def ci_bench_corners(spec):
    """gapass.bench's corners under `make` (no --corner): every ci_corners entry."""
    return [(n, {k: v for k, v in c.items() if k != "why"}) for n, c in spec["ci_corners"].items()]


def ci_mc_corners(spec):
    """gapass.mc --ci's corners, read as mc.main reads them: [(name, corner, rows or None)]."""
    from .corners import parse_corner_id
    out = []
    for n, rows in spec["monte_carlo"]["ci_corners"].items():
        c = spec["ci_corners"].get(n)
        c = {k: v for k, v in c.items() if k != "why"} if c else parse_corner_id(n, spec)
        out.append((n, c, None if rows in (None, "all") else list(rows)))
    return out


def one_sweep_corner(spec):
    """The corner of the corner table that ci_corners' typical is: [(corner id, corner)]."""
    typ = {k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"}
    got = [(cid, c) for cid, c in all_corners(spec) if cid == corner_id(typ)]
    if not got:
        raise SpecError(f"ci_corners typical ({corner_id(typ)}) is not in the corner table")
    return got


def profile_units(netlist, subckt, view, imax, workdir, spec, ss):
    """{part: units} of one view: make's CI short form (bench DC/AC batches, bench transient decks,
    mc --ci) and one corner of `make corners`, each with `profile` set."""
    from .mc import plan_mc
    w = Path(workdir) / "profile"
    bench = plan_jobs(netlist, subckt, ci_bench_corners(spec), imax, view, w / "ci", ss, batched=True)
    mc, _ = plan_mc(netlist, subckt, ci_mc_corners(spec), imax, view, w / "ci",
                    spec["monte_carlo"]["ci_runs"], spec)
    corner = plan_jobs(netlist, subckt, one_sweep_corner(spec), imax, view, w / "corner", ss,
                       batched=True, benches=list(DCAC))
    parts = {"ci bench DC/AC": [u for u in bench if u.spec["kind"] == "batch"],
             "ci bench transient": [u for u in bench if u.spec["kind"] != "batch"],
             "ci mc --ci": mc,
             "corners, one corner": corner}
    return {k: [Unit(dict(u.spec, profile=True), u.folder) for u in us] for k, us in parts.items()}


def profile_row(view, part, results, wall, assembly=0.0):
    """One row: core-seconds per column (COLUMNS), summed over the part's processes."""
    row = dict(view=view, part=part, processes=len(results), wall=wall,
               analyses=sum(r["profile"]["analyses"] for r in results))
    for cat in stamps.CATEGORIES + ("probe", "reset"):
        row[cat] = sum(r["profile"][cat] for r in results)
    row["op_of"] = {k: sum(r["profile"]["op_of"][k] for r in results) for k in ("op", "dc", "ac", "tran")}
    row["py_write"] = sum(r["python"]["write"] for r in results)
    row["py_parse"] = sum(r["python"]["parse"] for r in results) + assembly
    row["total"] = sum(row[c] for c, _ in COLUMNS)
    return row


def total_row(view, part, rows):
    row = dict(view=view, part=part)
    for k in ("processes", "wall", "analyses", "total", "probe", "reset") + tuple(c for c, _ in COLUMNS):
        row[k] = sum(r[k] for r in rows)
    row["op_of"] = {k: sum(r["op_of"][k] for r in rows) for k in rows[0]["op_of"]}
    return row


def run_profile(netlist, subckt, view, imax, workdir, jobs, spec, ss):
    """Rows of one view, its figures ({ci: bench figures, mc: Monte Carlo figures}), errors and
    stamp failures."""
    rows, figs, errors, unread = [], {}, [], []
    ci_rows, ci_figs = [], []
    for part, units in profile_units(netlist, subckt, view, imax, workdir, spec, ss).items():
        t0 = time.monotonic()
        results = run_units(units, jobs, label=f"perf profile {view} {part}")
        wall = time.monotonic() - t0
        errors += [e for r in results for e in r["errors"]]
        unread += [r["profile_error"] for r in results if "profile_error" in r]
        if unread or errors:
            break
        part_figs = [f for r in results for f in r["figures"]]
        rows.append(profile_row(view, part, results, wall))
        if part.startswith("ci bench"):
            ci_figs += part_figs
        elif part.startswith("ci mc"):
            figs["mc"] = part_figs
        if part.startswith("ci "):
            ci_rows.append(rows[-1])
    if ci_rows and not (unread or errors):
        # the main thread's part of gapass.bench after its processes: sort, cross-checks
        t0 = time.thread_time()
        ci_figs.sort(key=lambda r: (r["view"], str(r["corner"]), r.get("run", -1), r.get("bench", ""), r["name"]))
        crosscheck(ci_figs)
        figs["ci"] = ci_figs
        total = total_row(view, "ci total", ci_rows)
        total["py_parse"] += time.thread_time() - t0
        total["total"] = sum(total[c] for c, _ in COLUMNS)
        rows.insert(len(ci_rows), total)
    return rows, figs, errors, unread


def profile_table(rows):
    """Text: the core-seconds table, then each row's operating points by the analysis that solved them."""
    cols = [(c, h) for c, h in COLUMNS if c != "noise" or any(r["noise"] for r in rows)]
    head = f"{'view':<10} {'part':<20} {'procs':>5} " + " ".join(f"{h:>10}" for _, h in cols) + \
        f" {'total':>9} {'wall s':>8}"
    lines = [head]
    for r in rows:
        lines.append(f"{r['view']:<10} {r['part']:<20} {r['processes']:>5} "
                     + " ".join(f"{r[c]:>10.2f}" for c, _ in cols) + f" {r['total']:>9.2f} {r['wall']:>8.1f}")
    lines.append("")
    lines.append(f"{'view':<10} {'part':<20} operating points (core-s) solved by: .op, dc sweep (first point), "
                 "ac run, transient; dc probes (not counted)")
    for r in rows:
        o = r["op_of"]
        lines.append(f"{r['view']:<10} {r['part']:<20} {o['op']:.2f}, {o['dc']:.2f}, {o['ac']:.2f}, "
                     f"{o['tran']:.2f}; {r['probe']:.2f}")
    return "\n".join(lines)


def normal_figures(normal, view, netlist):
    """{ci: figures, mc: figures} of make's normal run of `view` in the build folder `normal`, and
    the lines saying what could not be compared (missing, or older than the netlist)."""
    out, why = {}, []
    for key, name in (("ci", f"figures_{view}.json"), ("mc", f"mc_ci_{view}.json")):
        p = Path(normal) / name
        if not p.is_file():
            why.append(f"{view} {key}: not compared, {p} does not exist (run `make` first)")
        elif p.stat().st_mtime < Path(netlist).stat().st_mtime:
            why.append(f"{view} {key}: not compared, {p} is older than {netlist} (run `make` first)")
        else:
            out[key] = json.loads(p.read_text())
    return out, why


def run_facts(argv, jobs):
    """The run: command, commit (with uncommitted changes said), date, cores."""
    def git(*a):
        r = subprocess.run(["git", "-C", str(ROOT), *a], capture_output=True, text=True)
        if r.returncode:
            raise RuntimeError(r.stderr.strip() or f"git {a[0]} exit {r.returncode}")
        return r.stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        if git("status", "--porcelain", "--untracked-files=no"):
            commit += " with uncommitted changes"
    except (OSError, RuntimeError) as e:
        commit = f"unknown ({e})"
    return dict(command="python -m gapass.perf " + " ".join(argv), commit=commit,
                date=datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
                workers=jobs, cores=os.cpu_count())


def main(argv=None):
    procs.stop_on_signals()
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(prog="python -m gapass.perf", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", action="append", required=True,
                    help="netlist file; give the schematic, then the extracted one")
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--size", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--normal", help="build folder of make's normal run (figures_<view>.json, "
                    "mc_ci_<view>.json): the profiled figures are compared with them")
    ap.add_argument("--part", action="append", choices=PARTS, help="default: both")
    a = ap.parse_args(argv)
    if len(a.netlist) > len(VIEWS):
        ap.error(f"at most {len(VIEWS)} netlists: {', '.join(VIEWS)}")
    parts = a.part or list(PARTS)
    try:
        spec = load_spec()
        ss = spec_settings(spec)
        imax = spec["sizes"][a.size]["imax"]
        corners = perf_corners(spec)
        one_sweep_corner(spec)
    except (SpecError, KeyError) as e:
        print(f"perf: {e}", file=sys.stderr)
        return 1
    facts = run_facts(argv, a.jobs)
    report = dict(run=facts, netlists={v: str(Path(n).resolve()) for n, v in zip(a.netlist, VIEWS)})
    failed = []

    if "profile" in parts:
        print(f"perf: profile of make's CI short form and one corner of make corners, {a.jobs} workers",
              file=sys.stderr)
        rows, not_compared, diffs = [], [], {}
        for netlist, view in zip(a.netlist, VIEWS):
            netlist = Path(netlist).resolve()
            r, figs, errors, unread = run_profile(netlist, a.subckt, view, imax, a.workdir, a.jobs, spec, ss)
            report_errors(errors, f"perf profile {view}")
            if unread:
                print(f"perf: FAILED: cannot read the profile stamps of {len(unread)} process(es); "
                      f"first: {unread[0]}", file=sys.stderr)
                return 1
            if errors:
                failed.append(f"{len(errors)} profiled deck(s) failed on the {view} view")
                continue
            rows += r
            if a.normal:
                ref, why = normal_figures(a.normal, view, netlist)
                not_compared += why
                for key in ref:
                    diffs[f"{view} {key}"] = compare(figs[key], ref[key])
            else:
                not_compared.append(f"{view}: not compared with a normal run (no --normal)")
        if rows:
            print(f"\nprofile: core-seconds (one ngspice thread a process; {a.jobs} workers on {facts['cores']} "
                  f"cores; {facts['commit']}, {facts['date']})")
            print(profile_table(rows))
        print("\nprofiled figures against the normal run's, largest difference (limit as below):")
        for what, worst in diffs.items():
            bad = exceeding(worst)
            d = max((w[0] for w in worst.values()), default=0.0)
            print(f"  {what}: {len(worst)} figures, largest {d:.2e}" + (f"  EXCEEDS: {', '.join(bad)}" if bad else ""))
            if bad:
                failed.append(f"the stamps changed {', '.join(bad)} ({what})")
        for line in not_compared:
            print(f"  {line}")
        report["profile"] = dict(rows=rows, compared={k: finite_or_text(max((w[0] for w in v.values()), default=0.0))
                                                      for k, v in diffs.items()},
                                 not_compared=not_compared)

    if "compare" in parts:
        print(f"\nperf: {len(corners)} corners ({corners[0][0]} .. {corners[-1][0]}), {len(DCAC)} DC/AC "
              f"benches, {a.jobs} workers", file=sys.stderr)
        runs, errors = [], []
        for netlist, view in zip(a.netlist, VIEWS):
            for way in WAYS:
                r = run_way(Path(netlist).resolve(), a.subckt, corners, imax, view, a.workdir, a.jobs, ss, way)
                report_errors(r["errors"], f"perf {view} {way}")
                runs.append(r)
                errors += r["errors"]
        print(f"\nbatched against per deck, DC/AC benches at {len(corners)} corners:")
        print(table(runs))
        worst = compare([f for r in runs if r["way"] == "batched" for f in r["figs"]],
                        [f for r in runs if r["way"] == "per-deck" for f in r["figs"]])
        print(f"\nlargest difference batched vs per-deck, |a - b| / max(|a|, |b|, floor), limit {REL_TOL:g} "
              f"({REL_TOL_FIT:g} for the fitted damping figures):")
        for name, (d, corner, view, va, vb) in sorted(worst.items()):
            flag = "" if d <= tol_of(name) else "  EXCEEDS"
            print(f"  {name:<20} {d:10.2e}  {view} {corner}: {va} / {vb}{flag}")
        bad = exceeding(worst)
        if errors or bad:
            failed.append(f"{len(errors)} deck(s) failed, {len(bad)} figure(s) differ beyond {REL_TOL:g}"
                          + (f" ({', '.join(bad)})" if bad else ""))
        report["compare"] = dict(corners=[c for c, _ in corners],
                                 runs=[{k: v for k, v in r.items() if k not in ("figs", "errors")} for r in runs],
                                 ratios=ratios(runs),
                                 largest_difference={n: finite_or_text(w[0]) for n, w in worst.items()})

    out = Path(a.workdir) / "perf.json"
    write_json(out, report)
    print(f"\n(this run: {facts['command']}; {facts['commit']}; {facts['date']}; {a.jobs} workers on "
          f"{facts['cores']} cores; written to {out})")
    if failed:
        print("perf: FAILED: " + "; ".join(failed), file=sys.stderr)
        return 1
    print("perf: every deck ran" + ("; both ways agree on every figure" if "compare" in parts else ""),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
