"""Running bench decks: one ngspice process per deck, or one per batch of corners.

A batch is every DC/AC bench at every corner that shares the model libraries (MOS, RES, CAP
sections) and temperature in one view: one process, `alter vvin` between corners (and `option
temp` where a batch spans temperatures), each corner's files in <batch>/<corner>/<bench>/.
Transient decks always run one per process.

The unit of work is `run_unit(spec, folder)`, a plain module-level function: `spec` is plain data
(JSON-able: netlist path, subckt, view, corners, benches, Monte Carlo runs and seeds) and
`folder` its run folder, the only place it writes; it returns plain data (figure records, error
lines). A sweep is a list of `Unit(spec, folder)` (plan_jobs here, mc.plan_mc for Monte Carlo)
mapped over that function: here by a thread pool, and as they are by any scheduler that can call
a function with picklable arguments.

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
from typing import NamedTuple

from . import procs, stamps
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


class Unit(NamedTuple):
    """One unit of work: `spec`, plain data (run_unit says what it holds), and `folder`, the run
    folder it writes into and nowhere else."""
    spec: dict
    folder: Path


def unit_decks(spec, folder):
    """The decks of a unit (planned, not run), in run order, each with the folder its files land
    in: <folder> for a deck; <folder>/<corner>/<bench> in a batch (a bench that sweeps VIN itself
    in the folder of the first corner of its temperature, which serves every VIN corner of it);
    <folder>/r<k>/<bench> for Monte Carlo run k."""
    folder = Path(folder)
    kind = spec["kind"]
    lead, first_at = {}, {}
    for name, c in spec["corners"]:
        lead[name] = first_at.setdefault(c["temp_c"], name)
    decks = []
    for name, c in spec["corners"]:
        for k in (spec["runs"] if kind == "mc" else [None]):
            for dk in plan(spec["netlist"], spec["subckt"], name, c, spec["imax"], spec["view"], folder,
                           spec["settings"], benches=spec["benches"]):
                if kind == "deck":
                    dk.folder = folder
                elif kind == "batch":
                    dk.folder = folder / (lead[name] if dk.per_temp else name) / dk.bench
                elif kind == "mc":
                    dk.folder = folder / f"r{k}" / dk.bench
                    dk.extra["run"] = k
                else:
                    raise ValueError(f"unknown unit kind {kind!r}")
                dk.extra["pvt"] = spec["pvt"] if kind == "mc" else corner_id(c)
                decks.append(dk)
    return decks


def unit_steps(spec, decks):
    """The .control steps of a batch or Monte Carlo unit, its decks' files under <corner>/<bench>/
    or r<k>/<bench>/ (unit_decks). A batch: per temperature (`option temp`), per VIN corner
    (`alter vvin`) that corner's benches (bench.corner_controls: each shared operating point
    solved once), then once per temperature the benches that sweep VIN themselves. Monte Carlo:
    per run k `setseed seed_base + k` then `reset` (ngspice draws the mismatch again at every
    reset; gapass.mc), then that run's benches."""
    steps = []
    if spec["kind"] == "mc":
        for k in spec["runs"]:
            steps.append(f"* ---- run {k}\nsetseed {spec['seed_base'] + k}\nreset")
            steps += corner_controls([dk for dk in decks if dk.extra["run"] == k], f"r{k}/")
        return steps
    by_corner, temps = OrderedDict(), OrderedDict()
    for dk in decks:
        by_corner.setdefault(dk.corner_name, []).append(dk)
    for name, c in spec["corners"]:
        temps.setdefault(c["temp_c"], []).append((name, c))
    for temp, group in temps.items():
        steps.append(f"* ---- {temp} C ----\noption temp={temp}")
        for name, c in group:
            steps.append(f"* -- {name}\nalter vvin dc={c['vin']}")
            steps += corner_controls([dk for dk in by_corner[name] if not dk.per_temp], f"{name}/")
        lead = group[0][0]
        steps += [dcac_control(dk, f"{lead}/{dk.bench}/") for dk in by_corner[lead] if dk.per_temp]
    return steps


def _write_batch(spec, decks, folder, kit):
    """deck.sp, dut.sp and .spiceinit of a batch or Monte Carlo unit, into its emptied folder."""
    fresh_folder(folder)
    net, nodes, names = dcac_netlist(Path(spec["netlist"]).read_text(), spec["subckt"])
    for dk in decks:
        dk.ctx["branch_chunks"] = branch_chunks(names)
    steps = unit_steps(spec, decks)
    for dk in decks:
        dk.folder.mkdir(parents=True, exist_ok=True)
    name, corner = spec["corners"][0]
    # the header: the deck's libraries and first temperature, and the name its title gives
    title = f"{name} Monte Carlo" if spec["kind"] == "mc" else f"batch of {len(spec['corners'])} corners"
    (folder / "dut.sp").write_text(net)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "deck.sp").write_text(dcac_deck(decks[0], steps, "dut.sp", nodes, names, kit, corner, title))


def run_unit(spec, folder):
    """The unit of work of every sweep: one ngspice process, a plain function of its inputs.

    spec (plain data, JSON-able): kind ("deck": one bench at one corner, its own deck; "batch":
    the DC/AC benches of several corners that share libraries and view, `option temp` and `alter
    vvin` between them; "mc": Monte Carlo runs of one corner), netlist (absolute path), subckt,
    view, imax (A), settings (bench.spec_settings), corners ([[name, corner dict]]; Monte Carlo:
    the one corner with its mismatch sections), benches (bench names; a deck: its one bench);
    Monte Carlo also runs ([k]), seed_base, pvt (the corner id without mismatch sections);
    profile (optional, true only from gapass.perf: stamps in the deck, gapass.stamps).
    folder: its run folder, emptied first; everything it writes goes there. Besides the spec it
    reads only the netlist and the kit (found from the environment, gapass.kit).

    Returns plain data: figures (figure records, bench.figures_of, with pvt and Monte Carlo run),
    errors (one line per failed deck: folder, bench, reason, the log's first error line), decks
    ([{corner, bench, folder}]), python ({write, parse}: this thread's CPU seconds writing the
    deck and reading its results into figures), and with `profile` the ngspice profile
    (stamps.read) or profile_error (why it cannot be read)."""
    folder = Path(folder)
    kit = find_kit()
    t0 = time.thread_time()
    decks = unit_decks(spec, folder)
    ran = False
    try:
        if spec["kind"] == "deck":
            write_deck(decks[0], kit)
        else:
            _write_batch(spec, decks, folder, kit)
        if spec.get("profile"):
            deck = folder / "deck.sp"
            deck.write_text(stamps.instrument(deck.read_text(), stamps.write_script(folder)))
        t_write = time.thread_time() - t0
        rc, log = _ngspice(folder, kit)
        ran = True
    except procs.Stopped:
        raise
    except Exception as e:  # noqa: BLE001 - a deck that cannot be written is a failed deck
        t_write = time.thread_time() - t0
        why = f"{folder}: {type(e).__name__}: {e}"
    t1 = time.thread_time()
    results = [_parse(dk, folder, rc, log) if ran else (dk, None, why) for dk in decks]
    figures, errors = [], []
    for dk, vals, err in results:
        recs = figures_of(dk, vals, err, spec["settings"])
        for r in recs:
            r["pvt"] = dk.extra.get("pvt")
            if "run" in dk.extra:
                r["run"] = dk.extra["run"]
        figures += recs
        if err:
            errors.append(err)
    out = dict(figures=figures, errors=errors,
               decks=[dict(corner=dk.corner_name, bench=dk.bench, folder=str(dk.folder)) for dk in decks],
               python=dict(write=t_write, parse=time.thread_time() - t1))
    if spec.get("profile"):
        try:
            if not ran:
                raise stamps.StampError(f"{folder}: ngspice did not run ({why})")
            out["profile"] = stamps.read(folder)
        except stamps.StampError as e:
            out["profile_error"] = str(e)
    return out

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
    """Units (run_unit) for `corners` ([(name, corner dict)]): batches of DC/AC decks per library
    set (or one unit per deck), and one unit per transient deck."""
    base = dict(netlist=str(netlist), subckt=subckt, view=view, imax=imax, settings=ss)
    units, batches = [], OrderedDict()

    def deck(name, c, dk):
        return Unit(dict(base, kind="deck", corners=[[name, c]], benches=[dk.bench]), dk.folder)
    for name, c in corners:
        decks = plan(netlist, subckt, name, c, imax, view, workdir, ss, benches=benches)
        dc = [dk for dk in decks if dk.bench in DCAC]
        if batched and dc:
            # a batch per library set and temperature: the VIN corners share the benches that
            # sweep VIN; more batches than one per library set keep every worker busy (a process
            # start costs ~0.2 s against ~2-5 s of analyses a corner)
            batches.setdefault((c["mos"], c["res"], c["cap"], c["temp_c"]), []).append(
                (name, c, [dk.bench for dk in dc]))
        else:
            units += [deck(name, c, dk) for dk in dc]
        units += [deck(name, c, dk) for dk in decks if dk.bench not in DCAC]
    for (mos, res, cap, _), items in batches.items():
        # named by its libraries and its first corner: another batch of the same libraries run
        # into the same workdir (other corners) does not empty this one's folder
        folder = Path(workdir) / view / "_batch" / f"{mos}_{res}_{cap}.{items[0][0]}"
        units.insert(0, Unit(dict(base, kind="batch", corners=[[n, c] for n, c, _ in items],
                                  benches=items[0][2]), folder))
    return units


def run_units(units, n_workers, label="bench"):
    """run_unit mapped over the units by `n_workers` threads (one ngspice process each at a
    time); their results in the units' order. Prints progress to stderr."""
    find_kit()          # a missing kit stops here, before any run
    corners_total = len({(u.spec["view"], n) for u in units for n, _ in u.spec["corners"]})
    results, failed, seen = [None] * len(units), 0, set()
    t0 = time.monotonic()
    step = max(1, len(units) // 50)
    with ThreadPoolExecutor(max_workers=max(1, int(n_workers))) as pool:
        futs = {pool.submit(run_unit, u.spec, u.folder): i for i, u in enumerate(units)}
        for done, fut in enumerate(as_completed(futs), 1):
            i = futs[fut]
            results[i] = fut.result()
            failed += len(results[i]["errors"])
            seen |= {(units[i].spec["view"], n) for n, _ in units[i].spec["corners"]}
            if done % step == 0 or done == len(units) or failed:
                print(f"{label}: {done}/{len(units)} processes, {len(seen)}/{corners_total} corners "
                      f"touched, {failed} failed, {time.monotonic() - t0:.0f} s", file=sys.stderr)
    return results


def run_jobs(units, n_workers, label="bench"):
    """Run the units; return (figure records, error lines). Prints progress to stderr."""
    results = run_units(units, n_workers, label)
    figs = [f for r in results for f in r["figures"]]
    errors = [e for r in results for e in r["errors"]]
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
    figs, errors = run_jobs(js, jobs, label or f"bench {view}")
    report_errors(errors, label or "bench")
    return figs, errors


def finite(v):
    return v is not None and math.isfinite(v)
