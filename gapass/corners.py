"""`make corners`: every DC/AC bench at every corner of spec.yaml's corner table (MOS x RES x CAP x
temperature x VIN: 405), on one view; then the transient benches at the corners the DC/AC data
names as worst for them; figures as data. `report` turns the figures of both views into the
committed worst-corner report (reports/<size>/worst_corners.yaml) that the CI corner set is
checked against.

    python -m gapass.corners sweep --netlist N --subckt T --size S --view V --out F [--jobs J]
    python -m gapass.corners report --size S --out reports/S/worst_corners.yaml F_sch F_ext
"""
import argparse
import itertools
import json
import sys
from pathlib import Path

import yaml

from . import procs
from .bench import DCAC, TRAN, spec_settings
from .measure import crosscheck
from .procs import write_whole
from .check import evaluate, render_worst, worst_by_row
from .design import ROOT, SpecError, corner_id, load_spec
from .runner import report_errors, run_jobs, plan_jobs, write_json

# Transient benches (load step, its VCCS twin, start-up, the PSRR sine, the ring-down) run where
# the DC/AC data says they are hardest: the slowest loop at no load (smallest UGF: the step from
# no load is answered last), the least phase margin at no load and at Imax (most ringing after a
# step and at the end of start-up), the weakest bias (smallest IQ: slowest start-up), the least
# PSRR (the sine's own corner) and the least damping of Zout at each load (the ring-down's own
# corners: its cross-check then runs where the damping row is tightest).
TRANSIENT_AT = (("ugf_noload", min), ("pm_noload", min), ("pm_imax", min), ("iq", min),
                ("psrr_100k", min), ("damping_noload", min), ("damping_mid", min), ("damping_imax", min))


def all_corners(spec=None):
    """[(corner id, corner dict)] of the whole table, in the table's order."""
    t = (spec or load_spec())["corner_table"]
    out = []
    for mos, res, cap, temp, vin in itertools.product(t["mos"], t["res"], t["cap"], t["temp_c"], t["vin"]):
        c = dict(mos=mos, res=res, cap=cap, temp_c=temp, vin=vin)
        out.append((corner_id(c), c))
    return out


def parse_corner_id(cid, spec=None):
    """The corner dict of a corner id (the inverse of design.corner_id)."""
    for name, c in all_corners(spec):
        if name == cid:
            return c
    raise SpecError(f"{cid} is not a corner of spec.yaml's corner table")


def transient_corners(figs, view):
    """Corner ids the DC/AC figures of `view` name as worst for the transient benches."""
    chosen = []
    for name, pick in TRANSIENT_AT:
        cand = [f for f in figs if f["name"] == name and f["view"] == view and f["value"] is not None]
        if cand:
            # ties (a DC figure is the same at every CAP section) go to the first corner by name
            best = min(cand, key=lambda f: (f["value"] if pick is min else -f["value"], f["corner"]))
            if best["corner"] not in chosen:
                chosen.append(best["corner"])
    return chosen


def _sig(x, digits=5):
    """x to `digits` significant digits: the committed report does not change with the last digits
    that differ from one extraction to the next."""
    return None if x is None else float(f"{x:.{digits}g}")


def report(figs, size, spec=None):
    """The committed report: per row and view the worst corner, value, margin, failing corners."""
    spec = spec or load_spec()
    views = sorted({f["view"] for f in figs}, key=lambda v: (v != "schematic", v))
    table, _ = evaluate(figs, spec, [], None, views, full=True)
    rows = []
    for w in worst_by_row(table):
        rows.append(dict(row=w["row"], view=w["view"], binding=w["binding"], figure=w["figure"],
                         corner=w["pvt"], value=_sig(w["value"]), unit=w["unit"], limit=w["limit"],
                         margin=_sig(w["margin"]), failing=w["failing"], corners=w["corners"]))
    return dict(size=size, corners=len({f["corner"] for f in figs}), views=views, rows=rows), table


def ci_gaps(report, ci_corners):
    """The binding rows (row, view, corner) of a worst-corner report whose worst corner the CI
    set lacks."""
    have = {corner_id(c) for c in ci_corners.values()}
    return [(r["row"], r["view"], r["corner"]) for r in report["rows"]
            if r["binding"] and r["corner"] not in have]


def load_report(size):
    p = ROOT / "reports" / size / "worst_corners.yaml"
    if not p.exists():
        raise SpecError(f"{p.relative_to(ROOT)} does not exist: run `make corners SIZE={size}`")
    return yaml.safe_load(p.read_text())


def sweep(netlist, subckt, imax, view, workdir, jobs, spec=None):
    """DC/AC at every corner, then the transients where the data says: (figures, errors)."""
    spec = spec or load_spec()
    ss = spec_settings(spec)
    corners = all_corners(spec)
    js = plan_jobs(netlist, subckt, corners, imax, view, workdir, ss, batched=True, benches=list(DCAC))
    figs, errors = run_jobs(js, jobs, label=f"corners {view} DC/AC")
    if errors:
        return figs, errors
    where = transient_corners(figs, view)
    print(f"corners {view}: transient benches at {', '.join(where)}", file=sys.stderr)
    tc = [(cid, c) for cid, c in corners if cid in where]
    js = plan_jobs(netlist, subckt, tc, imax, view, workdir, ss, batched=True, benches=list(TRAN))
    f2, e2 = run_jobs(js, jobs, label=f"corners {view} transient")
    return figs + f2, errors + e2


def main(argv=None):
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(prog="python -m gapass.corners", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("sweep")
    s.add_argument("--netlist", required=True)
    s.add_argument("--subckt", required=True)
    s.add_argument("--size", required=True)
    s.add_argument("--view", required=True)
    s.add_argument("--out", required=True)
    s.add_argument("--workdir")
    s.add_argument("--jobs", type=int, default=1)
    r = sub.add_parser("report")
    r.add_argument("--size", required=True)
    r.add_argument("--out", required=True)
    r.add_argument("figures", nargs="+")
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
    except SpecError as e:
        print(f"corners: {e}", file=sys.stderr)
        return 1
    if a.cmd == "sweep":
        imax = spec["sizes"][a.size]["imax"]
        workdir = a.workdir or str(Path(a.out).parent / "run")
        figs, errors = sweep(Path(a.netlist).resolve(), a.subckt, imax, a.view, workdir, a.jobs, spec)
        if errors:
            report_errors(errors, "corners")
            print(f"corners: FAILED: {len(errors)} deck(s); no figures written", file=sys.stderr)
            return 1
        # every figure against its independent second measurement, at every corner it ran
        bad = crosscheck(figs)
        if bad:
            report_errors([f"cross-check: {b}" for b in bad], "corners")
            print(f"corners: FAILED: {len(bad)} cross-check(s) disagree; no figures written", file=sys.stderr)
            return 1
        write_json(a.out, figs)
        print(f"corners: {a.view}: {len(figs)} figures at {len({f['corner'] for f in figs})} corners "
              f"-> {a.out}", file=sys.stderr)
        return 0
    figs = [f for p in a.figures for f in json.loads(Path(p).read_text())]
    rep, table = report(figs, a.size, spec)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    head = (f"# Worst corner of each row and view over spec.yaml's corner table ({rep['corners']} corners),\n"
            f"# written by `make corners SIZE={a.size}`; spec.yaml's ci_corners must hold each binding\n"
            f"# row's worst corner (tests/test_corners.py).\n")
    write_whole(out, head + yaml.safe_dump(rep, sort_keys=False, width=120))
    print(render_worst(worst_by_row(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
