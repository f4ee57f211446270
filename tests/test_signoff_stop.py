"""A sign-off step stopped by Ctrl-C or SIGTERM takes every process it started with it, exits
non-zero and leaves no result that looks complete; the next run starts in a clean folder."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import psutil
import pytest

from gapass import signoff
from gapass.design import default_size
from gapass.ldo import Ldo
from procwatch import living

ROOT = Path(__file__).resolve().parent.parent
SIZE = default_size()
TOP = Ldo(SIZE).name
POLLS, POLL_S = 600, 0.1       # bounds by count; a poll is short, a slow machine only polls longer


@pytest.fixture(scope="module")
def design(main_build):
    """The real design's GDS and CDL (build/dll-2mA, which `make test` makes first): read, never
    written; every run here writes into a folder of its own."""
    main = main_build("layout", "netlist")
    return main / f"{TOP}.gds", main / f"{TOP}.cdl"


def naming(path):
    """Live processes whose command line names path (the runners and klayout carry the run folder)."""
    out = []
    for p in psutil.process_iter(["cmdline"]):
        if p.pid != os.getpid() and any(str(path) in a for a in p.info["cmdline"] or ()):
            out += living([p])
    return out


def start_and_wait_for_klayout(cmd):
    """Start cmd in a process group of its own; poll until a klayout process descends from it.
    Returns the Popen and every descendant seen at that moment."""
    proc = subprocess.Popen(cmd, cwd=ROOT, start_new_session=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    top = psutil.Process(proc.pid)
    for _ in range(POLLS):
        try:
            kids = top.children(recursive=True)
            if any(k.name().startswith("klayout") for k in kids):
                return proc, kids
        except psutil.NoSuchProcess:
            pass
        if proc.poll() is not None:
            pytest.fail(f"exited ({proc.returncode}) before a klayout process was seen:\n{proc.stdout.read()}")
        time.sleep(POLL_S)
    os.killpg(proc.pid, signal.SIGKILL)
    pytest.fail(f"no klayout process under {cmd} after {POLLS} polls")


@pytest.mark.parametrize("step,sig", [("drc", signal.SIGINT), ("lvs", signal.SIGINT), ("drc", signal.SIGTERM)])
def test_stop_kills_every_process_and_leaves_no_result(tmp_path, design, step, sig):
    gds, cdl = design
    out = tmp_path / step
    out.mkdir()
    (out / f"{step}.log").write_text("an earlier run\n")      # makes it a run folder of this step
    (out / "result.json").write_text('{"violations": 0, "match": true}')   # an earlier verdict
    cmd = [sys.executable, "-m", "gapass.signoff", step, "--gds", str(gds), "--outdir", str(out)]
    if step == "lvs":
        cmd += ["--cdl", str(cdl)]
    proc, kids = start_and_wait_for_klayout(cmd)
    kids += [k for k in psutil.Process(proc.pid).children(recursive=True) if k not in kids]
    os.killpg(proc.pid, sig)                  # as a terminal's Ctrl-C: the whole foreground group
    for _ in range(POLLS):
        if proc.poll() is not None and not living(kids) and not naming(out):
            break
        time.sleep(POLL_S)
    left = list({p.pid: p for p in living(kids) + naming(out)}.values())
    shown = [f"{p.pid} {p.name()}" for p in left]
    for p in left:                            # no stray tools after a failed test either
        p.kill()
    if proc.poll() is None:
        os.killpg(proc.pid, signal.SIGKILL)
    assert proc.wait() not in (0, -signal.SIGKILL), proc.stdout.read()
    assert not shown, shown
    assert not (out / "result.json").exists()
    assert not list(out.glob("*.part"))


def test_next_run_starts_in_a_clean_folder(tmp_path):
    """A killed run's leftovers (a deck log saying "completed in", a report) in the run folder; the
    next run gets no verdict of its own (a file that is no GDS): it must say so, not read the leftovers."""
    out = tmp_path / "drc"
    out.mkdir()
    (out / "drc.log").write_text("killed\n")
    for deck in signoff.DRC_DECKS:
        (out / f"old_{deck}.log").write_text("completed in 12 s\n")
    (out / "old_full.lyrdb").write_text("<report-database><items/></report-database>")
    (out / "result.json").write_text('{"violations": 0}')
    bad = tmp_path / "not.gds"
    bad.write_text("not a GDS\n")
    with pytest.raises(RuntimeError, match="in each of"):
        signoff.drc(bad, out)
    assert not list(out.glob("old_*")) and not (out / "result.json").exists()


def test_a_folder_that_is_no_run_folder_is_not_emptied(tmp_path, design):
    (tmp_path / "notes.txt").write_text("mine\n")
    with pytest.raises(RuntimeError, match="not emptied"):
        signoff.drc(design[0], tmp_path)
    assert (tmp_path / "notes.txt").exists()
