"""The reduced extracted view against the full network: every figure within its tolerance.

Sign-off runs on the reduced view (gapass.pexreduce); this holds it to the full network it came
from. Where: at typical every bench (DC/AC and transient, so every figure), and at each binding
row's worst extracted corner (the committed worst-corner report) the benches of the rows it is
worst for (bench.benches_for). Both netlists run the same decks; a figure missing on either side,
or a disagreement beyond TOLERANCE, fails.

Tolerances, per unit of the figure (absolute unless marked relative). Each is far below the
limit's scale and above what the reduction moves (dll-2mA at typical, December 2026, `python -m
gapass.pexcompare` on the build of the commit that added it: VOUT 4 uV, load and line
regulation 0.5 uV, dropout 3 uV, IQ 1 nA, PSRR 0.003 dB, PM 0.02 deg, gain margin 0.008 dB, UGF
0.03 %, damping 0.004, step undershoot 0.017 mV, the largest over the 8 corners), and tight enough
that the load path's resistance at x2 shows: with every resistor of the VIN and VOUT nets of the
full network doubled, at typical, dropout moved 4.6 mV (230 times its tolerance), VOUT 1.1 mV (55
times) and load regulation, which the Kelvin sense holds, 0.051 mV (10 times);
tests/test_pexreduce.py measures it again.

    python -m gapass.pexcompare --full F --reduced R --subckt T --size S --out F.json [--jobs J]
"""
import argparse
import math
import sys
from pathlib import Path

from . import procs
from .bench import benches_for, spec_settings
from .design import SpecError, corner_id, load_spec
from .runner import plan_jobs, report_errors, run_jobs, write_json

# (absolute tolerance in the figure's unit, relative tolerance): a figure passes within either.
# By figure where its digits are finer than its unit's, else by unit.
TOLERANCE_FIGURE = {
    "load_regulation": (0.005, 0.0),   # mV; 1.3 mV at typical, limit 12; the reduction moves 0.5 uV
    "line_regulation": (0.005, 0.0),   # mV; 0.34 mV at typical
    "dropout": (0.02, 0.0),            # mV; 42-58 mV, limit 200; the reduction moves 3 uV
}
TOLERANCE = {
    "V": (20e-6, 0.0),       # 20 uV: the VOUT row reads 0.1 mV digits (0.9 V +-18 mV)
    "mV": (0.1, 0.0),        # the step undershoot (127 mV at typical, stretch row 50 mV)
    "uA": (0.02, 0.0),       # IQ 31 uA, limit 60
    "dB": (0.05, 0.0),       # PSRR 55 dB (limit 40), gain margin 14-24 dB (limit 10)
    "deg": (0.1, 0.0),       # PM 56-68 deg, limit 45
    "Hz": (0.0, 0.005),      # UGF about 6 MHz: 0.5 %
    "1": (0.01, 0.0),        # damping 0.6-0.7 (limit 0.5); the Zout fit's own wobble is a few 1e-3
}


def tolerance_of(unit, name=""):
    for prefix, tol in TOLERANCE_FIGURE.items():
        if name.startswith(prefix):
            return tol
    if unit not in TOLERANCE:
        raise SpecError(f"pexcompare: no tolerance for figures in {unit!r}")
    return TOLERANCE[unit]


def plan_points(size, spec):
    """[(corner name, corner dict, benches or None for all)]: typical, every bench; each binding
    row's worst extracted corner, the benches of its rows."""
    from .mc import worst_corners_of
    rows = {r["name"]: r for r in spec["rows"]}
    out = []
    for name, c, worst_rows in worst_corners_of(size, "extracted", spec):
        out.append((name, c, None if worst_rows is None else benches_for([rows[r] for r in worst_rows])))
    return out


def compare(full, reduced):
    """(table, failures): each figure of `full` (records name, value, unit, corner) against the same
    figure and corner of `reduced`."""
    red = {(f["name"], f["corner"]): f for f in reduced}
    table, bad = [], []
    keys = sorted({(f["name"], f["corner"]) for f in full} | set(red))
    fulld = {(f["name"], f["corner"]): f for f in full}
    for key in keys:
        a, b = fulld.get(key), red.get(key)
        name, corner = key
        on_full = a is not None and a.get("value") is not None
        on_reduced = b is not None and b.get("value") is not None
        if not (on_full and on_reduced):
            where = "the full network only" if on_full else "the reduced view only" if on_reduced else "neither side"
            bad.append(f"{corner}: {name} measured on {where}")
            continue
        unit = a["unit"]
        tabs, trel = tolerance_of(unit, name)
        diff = b["value"] - a["value"]
        lim = max(tabs, trel * abs(a["value"]))
        ok = math.isfinite(diff) and abs(diff) <= lim
        table.append(dict(name=name, corner=corner, unit=unit, full=a["value"], reduced=b["value"],
                          diff=diff, tolerance=lim, ok=ok))
        if not ok:
            bad.append(f"{corner}: {name} full {a['value']:.6g} reduced {b['value']:.6g} {unit}: "
                       f"differ by {abs(diff):.3g}, tolerance {lim:.3g}")
    return table, bad


def closest(table):
    """The row of `table` nearest its tolerance (greatest |diff| / tolerance), or None."""
    return max(table, key=lambda r: abs(r["diff"]) / r["tolerance"]) if table else None


def run_points(netlist, subckt, points, imax, workdir, jobs, ss, label):
    js = []
    for name, c, benches in points:
        js += plan_jobs(Path(netlist).resolve(), subckt, [(name, c)], imax, "extracted",
                        Path(workdir) / name, ss, True, benches)
    return run_jobs(js, jobs, label)


def main(argv=None):
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(prog="python -m gapass.pexcompare", description=__doc__.split("\n\n")[0])
    ap.add_argument("--full", required=True, help="the full extracted network")
    ap.add_argument("--reduced", required=True, help="the reduced view")
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--size", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--workdir")
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        ss = spec_settings(spec)
        points = plan_points(a.size, spec)
        imax = spec["sizes"][a.size]["imax"]
    except (SpecError, OSError, KeyError) as e:
        print(f"pexcompare: {e}", file=sys.stderr)
        return 1
    for p in (a.full, a.reduced):
        if not Path(p).is_file():
            print(f"pexcompare: no netlist {p}", file=sys.stderr)
            return 1
    workdir = Path(a.workdir or Path(a.out).parent / "pexcompare")
    print("pexcompare: " + ", ".join(f"{n} ({'every bench' if b is None else ', '.join(b)})"
                                     for n, _, b in points), file=sys.stderr)
    figs, errs = {}, []
    for side, net in (("full", a.full), ("reduced", a.reduced)):
        f, e = run_points(net, a.subckt, points, imax, workdir / side, a.jobs, ss, f"pexcompare {side}")
        figs[side], errs = f, errs + e
    if errs:
        report_errors(errs, "pexcompare")
        print(f"pexcompare: FAILED: {len(errs)} deck(s) failed; nothing compared", file=sys.stderr)
        return 1
    try:
        table, bad = compare(figs["full"], figs["reduced"])
    except SpecError as e:
        print(str(e), file=sys.stderr)
        return 1
    worst = closest(table)
    for b in bad:
        print(f"pexcompare: {b}", file=sys.stderr)
    if bad:
        print(f"pexcompare: FAILED: {len(bad)} figure(s) apart or missing", file=sys.stderr)
        return 1
    write_json(a.out, dict(points=[dict(corner=n, id=corner_id(c), benches=b) for n, c, b in points],
                           figures=table))
    print(f"pexcompare: {len(table)} figures at {len(points)} corners agree; closest to its tolerance: "
          f"{worst['name']} at {worst['corner']}, {abs(worst['diff']):.3g} of {worst['tolerance']:.3g} {worst['unit']}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
