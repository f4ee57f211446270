"""Thin wrappers over the kit's KLayout sign-off runners (DRC, LVS).

The verdict is read from the output files, never from exit codes: run_drc.py exits 1 on any
violation and run_lvs.py exits 0 on a mismatch. Every run gets its own folder with its own
TMPDIR and KLAYOUT_HOME, so parallel runs do not share KLayout's scratch files. The folder is
emptied at the start of every run: a killed run's log or report must not be read as this run's."""
import argparse
import json
import os
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import procs
from .kit import find_kit


def _python():
    """A Python that has the klayout module: the venv's (this one) or $PYTHON_EXE."""
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        return os.environ.get("PYTHON_EXE", "python3")


def _run(cmd, outdir, log_name, inputs, watchdog=None):
    """Run a kit runner in outdir, emptied first; returns (exit code or "hung", seconds)."""
    outdir = procs.fresh_dir(outdir, log_name, inputs)
    tmp = outdir / "tmp"
    tmp.mkdir()
    env = find_kit().env()
    env.update(TMPDIR=str(tmp), KLAYOUT_HOME=str(tmp))
    t0 = time.monotonic()
    with open(outdir / log_name, "w") as log:
        # a session of its own: a hung or stopped runner goes with the klayout processes it started
        rc, _, _ = procs.run(cmd, cwd=outdir, env=env, stdout=log, stderr=log, timeout=watchdog)
    return rc, time.monotonic() - t0


def count_lyrdb(path):
    """{rule: number of items} of a KLayout report database (.lyrdb)."""
    root = ET.parse(path).getroot()
    by_rule = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        by_rule[cat] = by_rule.get(cat, 0) + 1
    return by_rule


DRC_DECKS = ("main", "sg13g2_maximal")    # main rules, extra rules: both must have run
# The kit's extra-rules deck has crashed (segfault) and hung on a layout that then ran clean in
# 30 s, and on one CI host it died twice in a row on the same layout (exit 1, no completion line)
# that ran clean here 20 times out of 20 on 2 cores. Such a run gives no verdict, so it is run
# again, at most DRC_ATTEMPTS times in all; every retry runs KLayout with one thread (another code
# path than the tiled, threaded one), and the log tail of each failed deck is printed so the next
# failure says why. The watchdog is 30x a normal run and only turns a hang into such a run.
DRC_ATTEMPTS = 3
DRC_WATCHDOG_S = 900
DRC_LOG_TAIL = 12          # lines of a failed deck's log printed


def _drc_incomplete(outdir, rc):
    """Why a DRC run gave no verdict, or None: no report, or a deck whose log lacks its completion
    line (a deck that died half-way leaves a short report that looks clean)."""
    if not list(outdir.glob("*.lyrdb")):
        return f"DRC wrote no .lyrdb (exit {rc})"
    for deck in DRC_DECKS:
        logs = list(outdir.glob(f"*_{deck}.log"))
        if not logs or "completed in" not in logs[0].read_text(errors="replace"):
            return f"DRC deck {deck} did not complete (exit {rc})"
    return None


def _drc_log_tails(outdir):
    """The last lines of the runner's log and of each deck's log, for the error message."""
    out = []
    for log in [outdir / "drc.log"] + sorted(outdir.glob("*_*.log")):
        if log.exists():
            lines = log.read_text(errors="replace").splitlines()[-DRC_LOG_TAIL:]
            out.append(f"--- {log.name}\n" + "\n".join(lines))
    return "\n".join(out)


def drc(gds, outdir, topcell=None, threads=3):
    """Full deck (main + extra rules), no density. Returns violations, by_rule, report.

    threads caps KLayout's threads (the runner's --density_thr is the thread count of every deck;
    its default is all cores)."""
    kit = find_kit()
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    cmd = [_python(), kit.drc_runner, f"--path={gds}", f"--run_dir={outdir}", "--no_density",
           f"--density_thr={threads}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    for attempt in range(1, DRC_ATTEMPTS + 1):
        run_cmd = cmd if attempt == 1 else ["--density_thr=1" if str(a).startswith("--density_thr=") else a
                                            for a in cmd]
        rc, secs = _run(run_cmd, outdir, "drc.log", [gds], watchdog=DRC_WATCHDOG_S)
        problem = _drc_incomplete(outdir, rc)
        if problem is None:
            break
        print(f"DRC run {attempt}: {problem}; the logs end:\n{_drc_log_tails(outdir)}", file=sys.stderr)
        if attempt == DRC_ATTEMPTS:
            raise RuntimeError(f"{problem} in each of {DRC_ATTEMPTS} runs; see {outdir}")
        print(f"DRC run {attempt}: running it once more, with one thread", file=sys.stderr)
    # The runner writes one .lyrdb per deck and a merged *_full.lyrdb; read the merged one if present.
    reports = sorted(outdir.glob("*_full.lyrdb")) or sorted(outdir.glob("*.lyrdb"))
    by_rule = {}
    for rep in reports:
        for rule, n in count_lyrdb(rep).items():
            by_rule[rule] = by_rule.get(rule, 0) + n
    return dict(violations=sum(by_rule.values()), by_rule=by_rule, report=str(reports[0]),
                seconds=round(secs, 1))


def read_lvsdb(path, log=None):
    """Verdict of a KLayout .lvsdb, read through klayout.db: (match, detail).

    Match only when the cross-reference exists and every circuit, pin, net and device pair in it
    has status Match (or MatchWithWarning): a device whose W/L differ is a Mismatch, a missing
    port label leaves a pin without partner (NoMatch). Paired pins must carry the same name (the
    comparison pairs a renamed label by topology). The run log must not say the netlists differ
    either (the kit's strict port check reports there)."""
    import klayout.db as kdb
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(path))
    xref = l2n.xref()
    if xref is None or xref.circuit_count() == 0:
        return False, "no cross-reference in the .lvsdb (the comparison did not run)"

    def name(obj):
        if obj is None:
            return "-"
        n = obj.name if isinstance(obj.name, str) else obj.name()
        return n or (obj.expanded_name() if hasattr(obj, "expanded_name") else "?")

    problems, counts = [], {}
    for cp in xref.each_circuit_pair():
        cname = f"{name(cp.first())}/{name(cp.second())}"
        if cp.status() not in ok:
            problems.append(f"circuit {cname}: {cp.status()}")
        for kind, each in (("pin", xref.each_pin_pair), ("net", xref.each_net_pair),
                           ("device", xref.each_device_pair)):
            n = 0
            for pair in each(cp):
                n += 1
                if pair.status() not in ok:
                    problems.append(f"{kind} {name(pair.first())}/{name(pair.second())}: {pair.status()}")
                elif kind == "pin" and name(pair.first()).lower() != name(pair.second()).lower():
                    # the comparison pairs pins by topology; a renamed label still "matches"
                    problems.append(f"port mismatch: layout {name(pair.first())} / schematic {name(pair.second())}")
            counts[kind] = counts.get(kind, 0) + n
    if log is not None and Path(log).exists() and "Netlists don't match" in Path(log).read_text(errors="replace"):
        problems.append("run log: Netlists don't match")
    if problems:
        shown = "; ".join(problems[:12]) + (f"; ... {len(problems) - 12} more" if len(problems) > 12 else "")
        return False, f"{len(problems)} problem(s): {shown}"
    return True, (f"{xref.circuit_count()} circuit(s) match: {counts.get('pin', 0)} pins, "
                  f"{counts.get('net', 0)} nets, {counts.get('device', 0)} devices")


def lvs(gds, cdl, outdir, topcell=None):
    """Kit LVS of gds against the CDL netlist. Returns match, report (.lvsdb), detail."""
    kit = find_kit()
    gds, cdl, outdir = Path(gds).resolve(), Path(cdl).resolve(), Path(outdir).resolve()
    cmd = [_python(), kit.lvs_runner, f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={outdir}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    rc, secs = _run(cmd, outdir, "lvs.log", [gds, cdl])
    reports = sorted(outdir.glob("*.lvsdb"))
    if not reports:
        return dict(match=False, report=None, seconds=round(secs, 1),
                    detail=f"LVS wrote no .lvsdb (exit {rc}); see {outdir / 'lvs.log'}")
    match, detail = read_lvsdb(reports[0], outdir / 'lvs.log')
    return dict(match=match, report=str(reports[0]), detail=detail, seconds=round(secs, 1))


def main(argv=None):
    """CLI: `drc --gds G --outdir D`, `lvs --gds G --cdl C --outdir D` (the Makefile's spelling;
    positional GDS/CDL and --out also work). Exit 1 on a violation or mismatch."""
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(prog="python -m gapass.signoff",
                                 description="Kit DRC / LVS with the verdict read from the reports.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("drc", help="full deck, --no_density; exit 1 on any violation")
    v = sub.add_parser("lvs", help="exit 1 unless the netlists match")
    for p, files in ((d, ("gds",)), (v, ("gds", "cdl"))):
        for f in files:
            p.add_argument(f"{f}_pos", nargs="?", metavar=f.upper())
            p.add_argument(f"--{f}")
        p.add_argument("--outdir", "--out", dest="outdir", required=True, help="run folder")
        p.add_argument("--topcell")
    a = ap.parse_args(argv)
    gds = a.gds or a.gds_pos
    if not gds:
        ap.error("a GDS is needed (--gds)")
    if a.cmd == "drc":
        r = drc(gds, a.outdir, a.topcell)
        procs.write_whole(Path(a.outdir) / "result.json", json.dumps(r, indent=1, default=str))
        print(f"DRC {'clean' if r['violations'] == 0 else 'FAIL'}: {r['violations']} violation(s) "
              f"in {r['seconds']} s; report {r['report']}")
        for rule, n in sorted(r["by_rule"].items()):
            print(f"  {rule}: {n}")
        return 0 if r["violations"] == 0 else 1
    cdl = a.cdl or a.cdl_pos
    if not cdl:
        ap.error("a CDL netlist is needed (--cdl)")
    r = lvs(gds, cdl, a.outdir, a.topcell)
    procs.write_whole(Path(a.outdir) / "result.json", json.dumps(r, indent=1, default=str))
    print(f"LVS {'match' if r['match'] else 'MISMATCH'} in {r['seconds']} s: {r['detail']}; report {r['report']}")
    return 0 if r["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
