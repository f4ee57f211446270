"""`make perf`: the DC/AC benches of 20 corners run batched and one process per deck, timed and compared.

For each netlist (schematic, then extracted view) the DC/AC benches (bench.DCAC) run at the same 20
corners two ways on the same number of worker processes: batched (one ngspice process per library
set and temperature, every VIN corner of it in it: the way `make corners` sweeps) and per deck (one ngspice
process per bench and corner). Each way's wall time (time.monotonic) and core-seconds (user + sys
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
"""
import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

from . import procs
from .bench import DCAC, spec_settings
from .corners import all_corners
from .design import SpecError, load_spec
from .runner import plan_jobs, report_errors, run_jobs

N_CORNERS = 20
VIEWS = ("schematic", "extracted")
WAYS = ("batched", "per-deck")
REL_TOL = 1e-5
# The damping figures come from a rational fit of Zout (gapass.damping), whose model order is the
# fewest poles that reach the fit's tolerance: the ways' last-digit differences can move that
# choice by one order, and zeta by up to 0.7 % (measured at typical, Imax/2: 0.728 / 0.733).
# 2 % holds that and stays far below the 0.5 limit's scale (a bench problem moves zeta by tens
# of percent).
REL_TOL_FIT = 2e-2
FIT_FIGURES = ("damping_",)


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
    figs, errors = run_jobs(js, jobs, ss, label=f"perf {view} {way}")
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
    """{figure name: (largest difference, corner, view, value a, value b)} over (name, corner, view);
    a figure in one way and not the other counts as an infinite difference."""
    key = lambda f: (f["name"], f["corner"], f["view"])
    a, b = {key(f): f for f in figs_a}, {key(f): f for f in figs_b}
    worst = {}
    for k in sorted(set(a) | set(b)):
        fa, fb = a.get(k), b.get(k)
        va, vb = (fa or {}).get("value"), (fb or {}).get("value")
        d = math.inf if fa is None or fb is None else rel_diff(va, vb, (fa or fb)["unit"])
        if k[0] not in worst or d > worst[k[0]][0]:
            worst[k[0]] = (d, k[1], k[2], va, vb)
    return worst


def table(runs):
    """Text: one line per view and way, the ratios per view, and the total."""
    lines = [f"{'view':<10} {'way':<9} {'processes':>9} {'wall s':>8} {'core-s':>8} {'python cpu-s':>12}"]
    for r in runs:
        lines.append(f"{r['view']:<10} {r['way']:<9} {r['processes']:>9} {r['wall']:>8.2f} {r['core']:>8.2f} "
                     f"{r['own']:>12.2f}")
    groups = [(v, [r for r in runs if r["view"] == v]) for v in dict.fromkeys(r["view"] for r in runs)]
    groups.append(("total", runs))
    for name, rs in groups:
        s = {w: (sum(r["wall"] for r in rs if r["way"] == w), sum(r["core"] for r in rs if r["way"] == w),
                 sum(r["processes"] for r in rs if r["way"] == w)) for w in WAYS}
        (wb, cb, pb), (wd, cd, pd) = s["batched"], s["per-deck"]
        lines.append(f"{name:<10} per-deck / batched: {pd} / {pb} processes, wall {wd:.2f} / {wb:.2f} s = "
                     f"{wd / max(wb, 1e-9):.2f}x, core {cd:.2f} / {cb:.2f} s = {cd / max(cb, 1e-9):.2f}x")
    return "\n".join(lines)


def main(argv=None):
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(prog="python -m gapass.perf", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", action="append", required=True,
                    help="netlist file; give the schematic, then the extracted one")
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--size", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--workdir", required=True)
    a = ap.parse_args(argv)
    if len(a.netlist) > len(VIEWS):
        ap.error(f"at most {len(VIEWS)} netlists: {', '.join(VIEWS)}")
    try:
        spec = load_spec()
        ss = spec_settings(spec)
        imax = spec["sizes"][a.size]["imax"]
    except (SpecError, KeyError) as e:
        print(f"perf: {e}", file=sys.stderr)
        return 1
    corners = perf_corners(spec)
    print(f"perf: {len(corners)} corners ({corners[0][0]} .. {corners[-1][0]}), {len(DCAC)} DC/AC "
          f"benches, {a.jobs} workers", file=sys.stderr)
    runs, errors = [], []
    for netlist, view in zip(a.netlist, VIEWS):
        for way in WAYS:
            r = run_way(Path(netlist).resolve(), a.subckt, corners, imax, view, a.workdir, a.jobs, ss, way)
            report_errors(r["errors"], f"perf {view} {way}")
            runs.append(r)
            errors += r["errors"]
    print(table(runs))
    worst = compare([f for r in runs if r["way"] == "batched" for f in r["figs"]],
                    [f for r in runs if r["way"] == "per-deck" for f in r["figs"]])
    print(f"\nlargest difference batched vs per-deck, |a - b| / max(|a|, |b|, floor), limit {REL_TOL:g} ({REL_TOL_FIT:g} for the fitted damping figures):")
    bad = []
    for name, (d, corner, view, va, vb) in sorted(worst.items()):
        flag = "" if d <= tol_of(name) else "  EXCEEDS"
        print(f"  {name:<20} {d:10.2e}  {view} {corner}: {va} / {vb}{flag}")
        if d > tol_of(name):
            bad.append(name)
    if errors or bad:
        print(f"perf: FAILED: {len(errors)} deck(s) failed, {len(bad)} figure(s) differ beyond {REL_TOL:g}"
              + (f" ({', '.join(bad)})" if bad else ""), file=sys.stderr)
        return 1
    print("perf: both ways agree on every figure", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
