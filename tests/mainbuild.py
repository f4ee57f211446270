"""The real design's build, build/<default size>, which `make test` makes first (`make check`: the
whole flow). Tests that need what it holds (the nominal layout, its CDL, its extraction, its
benches' figures and run folders) take it from there instead of building it again; they get it
through make, which runs only what is out of date: nothing after `make test`'s own `make check`,
and, when pytest runs alone, only the steps of the targets asked for. Tests read it and never
write into it; a test that needs a changed design builds it in a folder of its own."""
import os
import signal
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZE = "dll-2mA"
TOP = "ldo_dll_2mA"
MAIN = ROOT / "build" / SIZE
JOBS = 2
MAIN_TIMEOUT_S = 3 * 3600      # the whole flow, when pytest runs alone on a loaded machine
# make's own variables and the loaders' file overrides that must not leak in from the caller
# (e.g. `make test` passes MAKEFLAGS down; a FAULT or SIZE in the environment would be used by ?=)
NOT_INHERITED = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS", "B", "FAULT",
                 "SIZE", "JOBS", "UNMET", "GAPASS_DESIGN", "GAPASS_SPEC")


def make_env(tmp, **extra):
    """The caller's environment without make's variables, PDK set and HOME an empty folder in tmp."""
    env = {k: v for k, v in os.environ.items() if k not in NOT_INHERITED}
    home = Path(tmp) / "home"
    home.mkdir(parents=True, exist_ok=True)
    env.update(PDK="ihp-sg13g2", HOME=str(home), **extra)
    return env


_done = set()


def main_build(*targets, tmp):
    """MAIN, with make's `targets` (e.g. "layout", "pex", "check") up to date in it; tmp: a
    folder for make's empty HOME. Each target is asked of make once a session."""
    want = [t for t in targets if t not in _done]
    if want:
        cmd = ["make", "-C", str(ROOT), *want, f"SIZE={SIZE}", f"B=build/{SIZE}", f"JOBS={JOBS}"]
        proc = subprocess.Popen(cmd, env=make_env(tmp), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, start_new_session=True)
        try:
            out, _ = proc.communicate(timeout=MAIN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            out, _ = proc.communicate()
            pytest.fail(f"`make {' '.join(want)}` on the real design did not finish in {MAIN_TIMEOUT_S} s:\n"
                        f"{out[-5000:]}")
        if proc.returncode != 0:
            pytest.fail(f"`make {' '.join(want)}` on the real design ({MAIN}) failed:\n{out[-5000:]}")
        _done.update(want)
    return MAIN
