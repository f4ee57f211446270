"""Every gate through `make` itself: a planted fault makes `make` exit non-zero, names what failed,
and leaves no target that looks complete; a run stopped by Ctrl-C takes its ngspice processes with
it. Each make runs in a build folder of its own (B=<tmp>), with HOME an empty temporary folder.

Nothing here runs a whole flow. What the real design's build (build/dll-2mA, which `make test`
makes first; tests/mainbuild.py) already holds is taken from it: its layout for the layout check
on the nominal layout, its schematic figures for the bench step's rerun to match, its extracted
view's figures beside a spec miss, the whole build for `make` with nothing to do. A changed design runs only the steps its gate needs: the spec miss (a faulty
design.yaml copy) runs netlist, the schematic view's benches and CI Monte Carlo and the spec check
(`make schematic-check`), and `make check` then merges and checks those figures."""
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import psutil
import pytest
import yaml

from gapass.flow import netlist
from gapass.runner import first_error
from mainbuild import JOBS, ROOT, SIZE, TOP, make_env
from procwatch import living

STEP_TIMEOUT_S = 900           # one short make (DRC, LVS, a bench)
SCHEMATIC_TIMEOUT_S = 3600     # netlist, schematic benches and CI Monte Carlo on a loaded machine
POLLS, POLL_S = 600, 0.1       # bounds by count; a slow machine only polls longer


def start_make(b, *args, env):
    """`make -C <repo> <args> B=<b> JOBS=2` in a session of its own; stdout and stderr together."""
    cmd = ["make", "-C", str(ROOT), *map(str, args), f"B={b}", f"JOBS={JOBS}"]
    return subprocess.Popen(cmd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            start_new_session=True)


def finish(proc, timeout):
    """(exit code, output) of a started make; a make past its timeout is killed with its session."""
    try:
        out, _ = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        out, _ = proc.communicate()
        pytest.fail(f"{proc.args} did not finish in {timeout} s:\n{out[-5000:]}")
    return proc.returncode, out


def make(b, *args, env, timeout=STEP_TIMEOUT_S):
    return finish(start_make(b, *args, env=env), timeout)


def sources():
    """The Makefile's SRC, and the other files its targets depend on (unmet.yaml, requirements.txt)."""
    globs = ("gapass/*.py", "gapass/cells/*.py", "gapass/benches/*.j2", "gapass/benches/*/*.j2",
             "spec.yaml", "design.yaml", "unmet.yaml", "requirements.txt")
    return [f for g in globs for f in sorted(ROOT.glob(g))]


def recipes_run(out):
    """The gapass commands make ran (its echoed recipe lines)."""
    return [l for l in out.splitlines() if l.startswith(".venv/bin/python -m gapass.")]


# ---------------------------------------------------------------------------------------------
# Sign-off gates
# ---------------------------------------------------------------------------------------------

def test_make_drc_stops_on_a_metal_spacing_cut(tmp_path):
    b = tmp_path / "b"
    rc, out = make(b, "drc", "FAULT=metal_spacing", env=make_env(tmp_path))
    assert rc != 0, out
    assert (b / f"{TOP}.gds").exists(), out          # the layout was built: DRC stopped make
    assert "DRC FAIL" in out, out
    assert re.search(r"^\s+M\d\.b: [1-9]\d*$", out, re.M), out     # the rule that failed, with its count
    assert f"{b}/drc.ok] Error" in out, out
    assert not (b / "drc.ok").exists()


def test_make_lvs_stops_on_a_gate_source_short(tmp_path):
    b = tmp_path / "b"
    rc, out = make(b, "lvs", "FAULT=gs_short", env=make_env(tmp_path))
    assert rc != 0, out
    assert (b / f"{TOP}.gds").exists() and (b / f"{TOP}.cdl").exists(), out
    assert "LVS MISMATCH" in out, out
    assert f"{b}/lvs.ok] Error" in out, out
    assert not (b / "lvs.ok").exists()


def test_make_layout_check_passes_the_nominal_layout(tmp_path, main_build):
    """The nominal layout is the real design's (build/dll-2mA's GDS and its straps record, copied
    and the GDS held as it is): make runs the layout check alone on it, no layout step."""
    main = main_build("layout")
    b = tmp_path / "b"
    b.mkdir()
    for name in (f"{TOP}.gds", f"{TOP}.straps.json"):
        shutil.copy2(main / name, b / name)
    rc, out = make(b, "layout-check", f"--old-file={b / f'{TOP}.gds'}", env=make_env(tmp_path))
    assert rc == 0, out
    ran = recipes_run(out)
    assert ran and all(r.startswith(".venv/bin/python -m gapass.layout_check ") for r in ran), out
    assert "layout_check rings: ok" in out and "layout_check straps: ok" in out, out
    assert (b / "layout_check.ok").exists()


@pytest.mark.parametrize("fault, says", [
    ("dummy_gap", "not enclosed by a closed ring of dummy units"),
    ("narrow_strap", "FAIL VOUT Metal4 VOUT bus"),
    ("ring_gap", "lie in no closed substrate (p+ tap) guard ring"),
    ("ring_deleted", "lie in no closed substrate (p+ tap) guard ring"),
    ("nwell_ring_gap", "lie in no closed n-well (n+ tap) guard ring"),
])
def test_make_layout_check_stops_on_a_planted_fault(tmp_path, fault, says):
    b = tmp_path / "b"
    rc, out = make(b, "layout-check", f"FAULT={fault}", env=make_env(tmp_path))
    assert rc != 0, out
    assert (b / f"{TOP}.gds").exists(), out          # the layout was built: the check stopped make
    assert says in out, out
    assert f"{b}/layout_check.ok] Error" in out, out
    assert not (b / "layout_check.ok").exists()


# ---------------------------------------------------------------------------------------------
# A failing deck
# ---------------------------------------------------------------------------------------------

FAILED_DECK = re.compile(r"FAILED (\S+): (\w+): .*; first error in the log: (.+)$", re.M)


def test_make_bench_stops_on_a_failing_deck_and_recovers_without_clean(tmp_path, main_build):
    """The bench step on a netlist with one device's model misspelt, then on the good netlist again
    in the same folder: the rerun must give the figures the real design's build holds (the same
    netlist, the same bench step), not only figures."""
    b = tmp_path / "b"
    env = make_env(tmp_path)
    spice = b / f"{TOP}.spice"
    figures = b / "figures_schematic.json"
    rc, out = make(b, "netlist", env=env)
    assert rc == 0 and spice.exists(), out
    good = spice.read_text()
    lines = good.splitlines(keepends=True)
    i = next(k for k, l in enumerate(lines) if " sg13_lv_nmos " in l)
    lines[i] = lines[i].replace(" sg13_lv_nmos ", " no_such_model ", 1)
    spice.write_text("".join(lines))          # written now: newer than its sources, so make keeps it

    rc, out = make(b, figures, env=env)
    assert rc != 0, out
    assert "gapass.flow netlist" not in out, "make rebuilt the netlist, so the fault was not tested:\n" + out
    failed = FAILED_DECK.findall(out)
    assert failed, f"no failing deck named with its folder and first error line:\n{out}"
    for folder, _bench, line in failed:
        folder = Path(folder)
        assert folder.is_relative_to(b), (folder, out)        # the run folder of the failing deck
        log = (folder / "ngspice.log").read_text()
        assert first_error(log) == line.strip(), (line, log[:3000])
    assert any("no_such_model" in line for _, _, line in failed), out
    assert f"{figures}] Error" in out, out
    assert not list(b.glob("figures*")), sorted(p.name for p in b.iterdir())   # nothing that looks complete

    # The good netlist back (make netlist would not rewrite it: its sources are older), no clean.
    spice.write_text(good)
    os.utime(spice)
    rc, out = make(b, figures, env=env)
    assert rc == 0, out
    assert "gapass.flow netlist" not in out, out
    figs = json.loads(figures.read_text())
    assert figs and all(f["view"] == "schematic" for f in figs)
    vout = [f for f in figs if f["name"] == "vout_noload" and f["corner"] == "typical"]
    assert len(vout) == 1 and 0.8 < vout[0]["value"] < 1.0, vout
    main = main_build(f"build/{SIZE}/figures_schematic.json")
    assert (main / f"{TOP}.spice").read_text() == good
    want = {(f["name"], f["corner"]): f["value"] for f in json.loads((main / "figures_schematic.json").read_text())}
    got = {(f["name"], f["corner"]): f["value"] for f in figs}
    assert got.keys() == want.keys()
    differ = {k: (got[k], want[k]) for k in want if got[k] != pytest.approx(want[k], rel=1e-9, abs=1e-15)}
    assert not differ, differ


# ---------------------------------------------------------------------------------------------
# The spec check on a changed design, and `make` with nothing left to do
# ---------------------------------------------------------------------------------------------

def spec_miss_design(path):
    """design.yaml with one divider segment more at the bottom: VOUT = VREF (1 + 4/5) = 0.81 V, far
    outside 0.9 V +-2 %. Schematic and layout come from the same parameters, so DRC and LVS stay
    clean and only the spec check can catch it (the whole flow on this copy, the `make check` of
    the test these replace, on 443248a, 2026-12-17: DRC and LVS passed and the spec check stopped
    make on this row). The schematic view alone shows the miss, so no layout of it is drawn here.
    (One more at the top asks for a VOUT near VIN 1.08 V at the low-VIN corners: at 3 + 3, n_top 4
    asked for 1.05 V, the loop-gain deck found no crossover and the load-step deck no settled VOUT,
    and make stopped at the bench step, before the spec check.)"""
    data = yaml.safe_load((ROOT / "design.yaml").read_text())
    div = data[SIZE]["divider"]
    assert (div["n_top"], div["n_bottom"]) == (4, 4), div      # the fault below assumes this design
    div["n_bottom"] = 5
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


VOUT_MISS = r"^vout +vout_noload +typical +schematic +0\.8[01]\d* .* miss$"


@pytest.fixture(scope="module")
def spec_miss(tmp_path_factory):
    """`make schematic-check` on the faulty design.yaml copy in a build folder of its own:
    (B, the make environment, exit code, output)."""
    d = tmp_path_factory.mktemp("miss")
    env = make_env(d, GAPASS_DESIGN=str(spec_miss_design(d / "design.yaml")))
    b = d / "b"
    rc, out = make(b, "schematic-check", env=env, timeout=SCHEMATIC_TIMEOUT_S)
    return b, env, rc, out


def test_make_schematic_check_stops_on_a_spec_miss(spec_miss):
    """The pre-layout check runs the schematic view's steps only, and stops make on the miss."""
    b, _env, rc, out = spec_miss
    assert rc != 0, out
    ran = recipes_run(out)               # (the spec check's recipe is not echoed: its table is)
    assert sorted(r.split()[2] for r in ran) == ["gapass.bench", "gapass.flow", "gapass.mc"], out
    assert all("--view schematic" in r for r in ran if r.split()[2] in ("gapass.bench", "gapass.mc")), out
    assert not [p.name for p in b.iterdir() if p.suffix == ".gds" or p.name.endswith((".ok", ".pex.spice"))], out
    assert (b / "figures_schematic.json").exists() and (b / "mc_ci_schematic.json").exists(), out
    assert f"make: the spec check failed (table: {b}/schematic/check.txt)" in out, out
    assert "spec check FAILED (schematic view only):" in out, out
    assert re.search(r"^  binding row vout misses at \d+ corner\(s\) in the schematic view", out, re.M), out
    assert re.search(VOUT_MISS, out, re.M), out
    assert not re.search(r"^\S+ +\S+ +\S+ +extracted ", out, re.M), out    # no extracted view judged
    assert not (b / "schematic" / "check.json").exists()   # deleted on error: the next make checks again


def test_make_check_stops_on_a_spec_miss(spec_miss, main_build):
    """`make check`, the sign-off, on the same miss: the faulty design's schematic-view figures (the
    case above) beside the real design's extracted-view figures (build/dll-2mA's, copied and held
    as they are: no layout of the faulty design is drawn, extracted or simulated). make merges the
    two and the spec check stops make on the schematic view's miss, whatever the other view holds."""
    b, env, _rc, _out = spec_miss
    assert (b / "figures_schematic.json").exists() and (b / "mc_ci_schematic.json").exists(), _out
    main = main_build("check")
    held = []
    for name in ("figures_extracted.json", "mc_ci_extracted.json"):
        shutil.copy2(main / name, b / name)
        held.append(f"--old-file={b / name}")
    rc, out = make(b, "check", *held, env=env)
    assert rc != 0, out
    assert [" ".join(r.split()[2:4]) for r in recipes_run(out)] == ["gapass.flow merge"], out
    assert f"make: the spec check failed (table: {b}/check.txt)" in out, out
    assert "spec check FAILED:" in out, out
    assert re.search(r"^  binding row vout misses at \d+ corner\(s\) in the schematic view", out, re.M), out
    assert re.search(VOUT_MISS, out, re.M), out
    assert re.search(r"^vout +vout_noload +typical +extracted +0\.(89|90)\d* .* pass$", out, re.M), out
    assert not (b / "check.json").exists()      # deleted on error: the next make runs the check again


def test_make_with_nothing_to_do_prints_the_last_table(main_build, tmp_path):
    """On the real design's build (which `make test` makes first; made here when pytest runs alone)."""
    b = main_build("check")
    assert (b / "check.json").exists()
    since = (b / "check.json").stat().st_mtime - 2
    table = (b / "check.txt").read_text()
    assert table.rstrip().endswith("spec check passed"), table
    # Others edit this checkout while the build runs: a source saved since then is held old (-o), so
    # that "nothing to do" means nothing changed since this build, not nothing changed in the checkout.
    edited = [f for f in sources() if f.stat().st_mtime >= since]
    rc, out = make(b, *(f"--old-file={f.relative_to(ROOT)}" for f in edited), env=make_env(tmp_path))
    assert rc == 0, out
    assert not recipes_run(out), f"make rebuilt something (sources held old: {edited}):\n{out}"
    assert table in out, out                                    # the last table, whole
    assert "spec check passed" in out and "unmet list" in out, out
    assert f"(this table: {b}/check.txt)" in out, out


# ---------------------------------------------------------------------------------------------
# Ctrl-C during a corner sweep
# ---------------------------------------------------------------------------------------------

def names(procs):
    out = []
    for p in procs:
        try:
            out.append(p.name())
        except psutil.Error:
            pass
    return out


def ngspice_in(folder):
    """Live ngspice processes running in folder or below (the runner starts each in its run folder)."""
    out = []
    for p in psutil.process_iter(["name", "cwd"]):
        cwd = p.info["cwd"]
        if p.info["name"] == "ngspice" and cwd and Path(cwd).is_relative_to(folder):
            out += living([p])
    return out


def test_ctrl_c_during_a_sweep_stops_every_ngspice_and_writes_nothing(tmp_path):
    netlist(SIZE, tmp_path)
    out, run = tmp_path / "f.json", tmp_path / "run"
    cmd = [sys.executable, "-m", "gapass.corners", "sweep", "--netlist", str(tmp_path / f"{TOP}.spice"),
           "--subckt", TOP, "--size", SIZE, "--view", "schematic", "--out", str(out), "--jobs", str(JOBS),
           "--workdir", str(run)]
    proc = subprocess.Popen(cmd, cwd=ROOT, env=make_env(tmp_path), start_new_session=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    top = psutil.Process(proc.pid)
    kids = []
    for _ in range(POLLS):
        try:
            kids = top.children(recursive=True)
        except psutil.NoSuchProcess:
            kids = []
        if "ngspice" in names(living(kids)):
            break
        if proc.poll() is not None:
            pytest.fail(f"exited ({proc.returncode}) before an ngspice process was seen:\n{proc.stdout.read()}")
        time.sleep(POLL_S)
    else:
        os.killpg(proc.pid, signal.SIGKILL)
        pytest.fail(f"no ngspice process under the sweep after {POLLS} polls")

    os.killpg(proc.pid, signal.SIGINT)             # what the terminal's Ctrl-C does
    try:
        log, _ = proc.communicate(timeout=120)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        pytest.fail(f"the sweep did not stop within 120 s of SIGINT:\n{proc.communicate()[0]}")
    assert proc.returncode != 0, log
    for _ in range(50):                            # a killed process may take a moment to be gone
        if not living(kids) and not ngspice_in(run):
            break
        time.sleep(POLL_S)
    assert not living(kids), (living(kids), log)
    assert not ngspice_in(run), (ngspice_in(run), log)
    assert not out.exists() and not out.with_name(out.name + ".part").exists(), log
