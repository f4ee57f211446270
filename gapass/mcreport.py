"""The committed Monte Carlo report of `make mc`: reports/<size>/monte_carlo.yaml.

What `make mc` found, per view, corner and binding row: runs, failing runs, the worst run's figure
and value, each figure's mean, sigma, min and max, and whether the row holds by spec.yaml's
monte_carlo rule (gapass.check.mc_stats, the same statistics the spec check judges). It names the
netlists it ran on by their sha256 (the schematic netlist and the reduced extracted view, both
byte-stable builds of the design), so tests/test_mc_report.py can tell whether the committed
report is the present design's, and it records the run (command, commit, date) that made it.

    python -m gapass.mcreport --size S --schematic N --extracted N --out F MC_SCH.json MC_EXT.json
"""
import argparse
import datetime
import hashlib
import json
import subprocess
import sys
from pathlib import Path

import yaml

from .check import mc_stats
from .design import ROOT, SpecError, load_spec
from .procs import write_whole


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _commit():
    try:
        r = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                           text=True, timeout=30)
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, timeout=30).stdout.strip()
        return r.stdout.strip() + (" with uncommitted changes" if dirty else "") if r.returncode == 0 else "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def report(records, size, netlists, spec):
    """The report's data from the Monte Carlo records of both views."""
    stats = mc_stats(records, spec)
    runs = sorted({s["runs"] for s in stats})
    rows = []
    for s in stats:
        rows.append(dict(view=s["view"], corner=s["corner"], pvt=s["pvt"], row=s["row"], unit=s["unit"],
                         limit=s["limit"], runs=s["runs"], failing=s["failing"], holds=bool(s["holds"]),
                         worst_figure=s["worst_figure"], worst_value=_num(s["worst_value"]),
                         worst_run=s["worst_run"],
                         figures=[dict(figure=f["figure"], mean=_num(f["mean"]), sigma=_num(f["sigma"]),
                                       min=_num(f["min"]), max=_num(f["max"])) for f in s["figures"]]))
    return dict(size=size, runs=runs[0] if len(runs) == 1 else runs,
                netlists={view: dict(file=Path(p).name, sha256=sha256(p)) for view, p in netlists.items()},
                rows=rows)


def _num(x):
    return None if x is None or x != x else round(float(x), 6)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gapass.mcreport", description=__doc__.split("\n\n")[0])
    ap.add_argument("--size", required=True)
    ap.add_argument("--schematic", required=True, help="the schematic netlist the Monte Carlo ran on")
    ap.add_argument("--extracted", required=True, help="the extracted view it ran on")
    ap.add_argument("--out", required=True)
    ap.add_argument("mc", nargs=2, help="Monte Carlo figures of the schematic and the extracted view")
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        records = []
        for p in a.mc:
            data = json.loads(Path(p).read_text())
            if not isinstance(data, list) or not data:
                raise SpecError(f"{p} holds no Monte Carlo records")
            records += data
        rep = report(records, a.size, {"schematic": a.schematic, "extracted": a.extracted}, spec)
    except (OSError, ValueError, SpecError, KeyError) as e:
        print(f"mcreport: {e}", file=sys.stderr)
        return 1
    head = (f"# Monte Carlo of {a.size}: `make mc SIZE={a.size}` on {_commit()}, {datetime.date.today().isoformat()}.\n"
            f"# {rep['runs']} runs at typical and at each binding row's worst corner of\n"
            "# reports/<size>/worst_corners.yaml, both views; a row holds when no run fails and mean -/+ k\n"
            "# sigma lies inside its limit (spec.yaml: monte_carlo). The netlists are named by sha256\n"
            "# (tests/test_mc_report.py holds them against the build).\n")
    write_whole(a.out, head + yaml.safe_dump(rep, sort_keys=False, width=110))
    held = sum(r["holds"] for r in rep["rows"])
    print(f"mcreport: {a.out}: {held} of {len(rep['rows'])} rows hold", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
