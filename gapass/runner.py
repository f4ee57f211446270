"""Running bench decks: one ngspice process per deck, or one per batch of corners.

A batch is every DC/AC bench at every corner that shares the model libraries (MOS, RES, CAP
sections) and temperature in one view: one process, `alter vvin` between corners (and `option
temp` where a batch spans temperatures), each corner's files in <batch>/<corner>/<bench>/. Transient decks always run one per process.

Workers: `jobs` processes at once, one ngspice thread each (.spiceinit), one run folder each,
emptied before the run. A progress line goes to stderr (processes and corners done, failures so
far, elapsed time). A deck that fails (ngspice error, a value not written, no convergence) is
reported with its folder and its log's first error line; figures are written only when whole
(write_json: temporary name, then rename)."""
import json
import math
import re
import sys
import time
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import procs
from .bench import (DCAC, BenchError, branch_chunks, corner_controls, dcac_control, dcac_deck, dcac_netlist,
                    figures_of, plan, spec_settings, write_deck)
from .design import corner_id
from .kit import find_kit

NGSPICE_WATCHDOG_S = 3600     # a hung ngspice is stopped (a normal batch takes seconds)


def fresh_folder(folder):
    """An empty run folder (one that held a deck before, or none): nothing of an earlier run can
    be read as this run's result."""
    return procs.fresh_dir(folder, "deck.sp")


def write_json(path, data):
    """Write JSON under a temporary name and rename it when whole."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return procs.write_whole(path, json.dumps(data, indent=1) + "\n")


_ERR = re.compile(r"\berror\b|no convergence|timestep too small|aborted", re.I)


def first_error(log):
    """The first line of an ngspice log that reports an error, or None."""
    for line in str(log).splitlines():
        if _ERR.search(line):
            return line.strip()
    return None


def _ngspice(folder, kit):
    env = kit.env()
    env["HOME"] = str(folder)
    rc, out, err = procs.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, text=True,
                             timeout=NGSPICE_WATCHDOG_S)
    log = (out or "") + (err or "")
    (Path(folder) / "ngspice.log").write_text(log)
    return rc, log


class DeckJob:
    """One deck, one process."""

    def __init__(self, dk):
        self.dk, self.decks, self.folder = dk, [dk], dk.folder

    def run(self, kit):
        dk = self.dk
        try:
            write_deck(dk, kit)
            rc, log = _ngspice(dk.folder, kit)
            return [_parse(dk, dk.folder, rc, log)]
        except procs.Stopped:
            raise
        except Exception as e:  # noqa: BLE001 - a deck that cannot be written is a failed deck
            return [(dk, None, f"{dk.folder}: {type(e).__name__}: {e}")]


class BatchJob:
    """The DC/AC decks of several corners that share libraries and view, in one process."""

    def __init__(self, folder, corners, decks_by_corner):
        self.folder = Path(folder)
        self.corners = corners                        # [(name, corner)]
        self.by_corner = decks_by_corner              # name -> [Deck]
        self.decks = [dk for n, _ in corners for dk in decks_by_corner[n]]

    def steps(self):
        """Control steps: per temperature, per VIN the per-corner benches; the benches that sweep
        VIN themselves once per temperature (their folder then serves every VIN corner)."""
        steps, temps = [], OrderedDict()
        for name, c in self.corners:
            temps.setdefault(c["temp_c"], []).append((name, c))
        for temp, group in temps.items():
            steps.append(f"* ---- {temp} C ----\noption temp={temp}")
            for name, c in group:
                steps.append(f"* -- {name}\nalter vvin dc={c['vin']}")
                steps += corner_controls([dk for dk in self.by_corner[name] if not dk.per_temp], f"{name}/")
            lead = group[0][0]
            for dk in self.by_corner[lead]:
                if dk.per_temp:
                    steps.append(dcac_control(dk, f"{lead}/{dk.bench}/"))
            for name, _ in group:
                for dk in self.by_corner[name]:
                    dk.folder = self.folder / (lead if dk.per_temp else name) / dk.bench
        return steps

    def header(self):
        """(corner of the deck's libraries and first temperature, the name its title gives)."""
        return self.corners[0][1], f"batch of {len(self.corners)} corners"

    def run(self, kit):
        try:
            fresh_folder(self.folder)
            first = self.decks[0]
            text = Path(first.extra["netlist_path"]).read_text()
            net, nodes, names = dcac_netlist(text, first.ctx["subckt"])
            for dk in self.decks:
                dk.ctx["branch_chunks"] = branch_chunks(names)
            steps = self.steps()
            for dk in self.decks:
                dk.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / "dut.sp").write_text(net)
            (self.folder / ".spiceinit").write_text(kit.spiceinit())
            (self.folder / "deck.sp").write_text(dcac_deck(first, steps, "dut.sp", nodes, names, kit,
                                                           *self.header()))
            rc, log = _ngspice(self.folder, kit)
        except procs.Stopped:
            raise
        except Exception as e:  # noqa: BLE001
            return [(dk, None, f"{self.folder}: {type(e).__name__}: {e}") for dk in self.decks]
        return [_parse(dk, self.folder, rc, log) for dk in self.decks]


def _parse(dk, run_folder, rc, log):
    """(deck, values, error): the values the deck's files hold, or the reason there are none."""
    try:
        if rc != 0:
            raise BenchError(f"ngspice exit {rc}")
        return dk, dk.parse(dk.folder), None
    except Exception as e:  # noqa: BLE001
        line = first_error(log)
        why = f"{type(e).__name__}: {e}" + (f"; first error in the log: {line}" if line else "")
        return dk, None, f"{run_folder}: {dk.bench}: {why}"


def plan_jobs(netlist, subckt, corners, imax, view, workdir, ss, batched=True, benches=None):
    """Jobs for `corners` ([(name, corner dict)]): batches of DC/AC decks per library set (or one
    job per deck), and one job per transient deck."""
    jobs, batches = [], OrderedDict()
    for name, c in corners:
        decks = plan(netlist, subckt, name, c, imax, view, workdir, ss, benches=benches)
        for dk in decks:
            dk.extra["pvt"] = corner_id(c)
        dc = [dk for dk in decks if dk.bench in DCAC]
        if batched and dc:
            # a batch per library set and temperature: the VIN corners share the benches that
            # sweep VIN; more batches than one per library set keep every worker busy (a process
            # start costs ~0.2 s against ~2-5 s of analyses a corner)
            batches.setdefault((c["mos"], c["res"], c["cap"], c["temp_c"]), []).append((name, c, dc))
        else:
            jobs += [DeckJob(dk) for dk in dc]
        jobs += [DeckJob(dk) for dk in decks if dk.bench not in DCAC]
    for (mos, res, cap, _), items in batches.items():
        # named by its libraries and its first corner: another batch of the same libraries run
        # into the same workdir (other corners) does not empty this one's folder
        folder = Path(workdir) / view / "_batch" / f"{mos}_{res}_{cap}.{items[0][0]}"
        jobs.insert(0, BatchJob(folder, [(n, c) for n, c, _ in items], {n: d for n, _, d in items}))
    return jobs


def run_jobs(jobs, n_workers, ss, label="bench", kit=None):
    """Run the jobs; return (figure records, error lines). Prints progress to stderr."""
    kit = kit or find_kit()
    corners_total = len({(dk.view, dk.corner_name) for j in jobs for dk in j.decks})
    figs, errors, seen = [], [], set()
    t0 = time.monotonic()
    step = max(1, len(jobs) // 50)
    with ThreadPoolExecutor(max_workers=max(1, int(n_workers))) as pool:
        futs = {pool.submit(j.run, kit): j for j in jobs}
        for done, fut in enumerate(as_completed(futs), 1):
            for dk, vals, err in fut.result():
                recs = figures_of(dk, vals, err, ss)
                for r in recs:
                    r["pvt"] = dk.extra.get("pvt")
                    if "run" in dk.extra:
                        r["run"] = dk.extra["run"]
                figs += recs
                if err:
                    errors.append(err)
            seen |= {(dk.view, dk.corner_name) for dk in futs[fut].decks}
            if done % step == 0 or done == len(jobs) or errors:
                print(f"{label}: {done}/{len(jobs)} processes, {len(seen)}/{corners_total} corners "
                      f"touched, {len(errors)} failed, {time.monotonic() - t0:.0f} s", file=sys.stderr)
    # in a stable order, whatever order the workers finished in
    figs.sort(key=lambda r: (r["view"], str(r["corner"]), r.get("run", -1), r.get("bench", ""), r["name"]))
    return figs, errors


def report_errors(errors, label="bench", limit=10):
    for e in errors[:limit]:
        print(f"{label}: FAILED {e}", file=sys.stderr)
    if len(errors) > limit:
        print(f"{label}: ... and {len(errors) - limit} more failures", file=sys.stderr)


def run_corners(netlist, subckt, corners, imax, view, workdir, jobs=1, ss=None, batched=True,
                benches=None, label=None):
    """Figures of every bench at `corners` ([(name, corner)]) in one view: (figures, errors)."""
    ss = ss or spec_settings()
    js = plan_jobs(netlist, subckt, corners, imax, view, workdir, ss, batched, benches)
    figs, errors = run_jobs(js, jobs, ss, label or f"bench {view}")
    report_errors(errors, label or "bench")
    return figs, errors


def finite(v):
    return v is not None and math.isfinite(v)
