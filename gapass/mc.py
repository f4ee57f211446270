"""Monte Carlo: the binding rows' benches under local mismatch, run after run with fixed seeds.

Each corner's MOS, RES and CAP libraries are taken from the kit's local-mismatch sections (the
corner's section name + spec.yaml's `monte_carlo.sections` suffix: mos_ff -> mos_ff_mismatch).
Run k draws with `setseed seed_base + k` then `reset` (ngspice draws again at every reset, and
this is the way of seeding that reproduces), then runs the primary DC/AC benches (op, dropout, psrr_ac,
loop_noload, loop_imax, zout: bench.PRIMARY, the benches of the binding rows) with the same control
lines and measurements as the
corner sweep: at typical all of them, at a row's worst corner those of the rows it is worst for. Each
corner's runs are split into as many processes as there are workers (fewer when there are fewer
runs), in contiguous chunks whose sizes differ by at most one: a process starts once (~0.2 s on
the schematic) for all its runs, and every worker is busy. Each run seeds and draws anew (setseed,
reset), so run k gives the same figures whatever chunk holds it (tests/test_mc.py). Statistics and
the verdict are in gapass.check (mc_stats).

    python -m gapass.mc --netlist N --subckt T --size S --view V --runs R --corner NAME ... --out F
    (--corner: a ci_corners name or a corner id; --worst: typical and the worst corner of every
    binding row of this view in reports/<size>/worst_corners.yaml)
"""
import argparse
import sys
from pathlib import Path

from . import procs
from .bench import PRIMARY, benches_for, spec_settings
from .design import SpecError, corner_id, load_spec
from .runner import Unit, report_errors, run_jobs, write_json


def chunks(runs, workers):
    """Runs 0..runs-1 in min(workers, runs) contiguous chunks, sizes differing by at most one."""
    n = max(1, min(int(workers), runs))
    size, extra = divmod(runs, n)
    out, k0 = [], 0
    for i in range(n):
        k1 = k0 + size + (1 if i < extra else 0)
        out.append(list(range(k0, k1)))
        k0 = k1
    return [c for c in out if c]


def mismatch_corner(c, suffix):
    return dict(c, mos=c["mos"] + suffix, res=c["res"] + suffix, cap=c["cap"] + suffix)


def plan_mc(netlist, subckt, corners, imax, view, workdir, runs, spec, workers=1):
    """Units (runner.run_unit, kind mc: runs k0..k1-1 of one corner, one process) for `corners`
    ([(name, corner, row names or None for all)]), runs 0..runs-1 each, in chunks(runs, workers)
    per corner."""
    ss = spec_settings(spec)
    mc = spec["monte_carlo"]
    jobs = []
    for name, c, rows in corners:
        mcc = mismatch_corner(c, mc["sections"])
        benches = PRIMARY if rows is None else benches_for([r for r in spec["rows"] if r["name"] in rows])
        for ks in chunks(runs, workers):
            folder = Path(workdir) / view / "mc" / name / f"runs_{ks[0]}_{ks[-1]}"
            jobs.append(Unit(dict(kind="mc", netlist=str(netlist), subckt=subckt, view=view, imax=imax,
                                  settings=ss, corners=[[name, mcc]], benches=list(benches), runs=ks,
                                  seed_base=int(mc["seed_base"]), pvt=corner_id(c)), folder))
    return jobs, ss


def run_mc(netlist, subckt, corners, imax, view, workdir, runs, jobs, spec):
    js, ss = plan_mc(netlist, subckt, corners, imax, view, workdir, runs, spec, workers=jobs)
    return run_jobs(js, jobs, label=f"mc {view}")


def worst_corners_of(size, view, spec):
    """[(name, corner, rows)]: typical (every row) and the worst corner of each binding row of
    `view` in the committed report (the rows it is worst for)."""
    from .corners import load_report, parse_corner_id
    rep = load_report(size)
    typ = {k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"}
    out = {corner_id(typ): ["typical", typ, None]}
    for r in rep["rows"]:
        if r["view"] == view and r["binding"]:
            e = out.setdefault(r["corner"], [r["corner"], parse_corner_id(r["corner"], spec), []])
            if e[2] is not None:
                e[2].append(r["row"])
    return [tuple(e) for e in out.values()]


def main(argv=None):
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(prog="python -m gapass.mc", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--size", required=True)
    ap.add_argument("--view", required=True)
    ap.add_argument("--runs", type=int, help="default: spec.yaml monte_carlo.runs")
    ap.add_argument("--corner", action="append", default=[], help="ci_corners name or corner id")
    ap.add_argument("--ci", action="store_true", help="monte_carlo.ci_corners and ci_runs")
    ap.add_argument("--worst", action="store_true", help="typical and each binding row's worst corner")
    ap.add_argument("--out", required=True)
    ap.add_argument("--workdir")
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        mc = spec["monte_carlo"]
        runs = a.runs or (mc["ci_runs"] if a.ci else mc["runs"])
        from .corners import parse_corner_id
        corners = []
        ci = mc["ci_corners"] if a.ci else {}
        for n in list(a.corner) + list(ci):
            c = spec["ci_corners"].get(n)
            c = {k: v for k, v in c.items() if k != "why"} if c else parse_corner_id(n, spec)
            rows = ci.get(n)
            corners.append((n, c, None if rows in (None, "all") else list(rows)))
        if a.worst:
            have = {corner_id(c) for _, c, _ in corners}
            corners += [x for x in worst_corners_of(a.size, a.view, spec) if corner_id(x[1]) not in have]
        if not corners:
            ap.error("no corner: give --corner, --ci or --worst")
        imax = spec["sizes"][a.size]["imax"]
    except SpecError as e:
        print(f"mc: {e}", file=sys.stderr)
        return 1
    print(f"mc: {a.view}: {runs} runs at " + ", ".join(f"{n} ({'all rows' if r is None else ', '.join(r)})"
                                                      for n, _, r in corners), file=sys.stderr)
    workdir = a.workdir or str(Path(a.out).parent / "run")
    figs, errors = run_mc(Path(a.netlist).resolve(), a.subckt, corners, imax, a.view, workdir, runs,
                          a.jobs, spec)
    if errors:
        report_errors(errors, "mc")
        print(f"mc: FAILED: {len(errors)} deck(s); no figures written", file=sys.stderr)
        return 1
    write_json(a.out, figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
