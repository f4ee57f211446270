"""The spec check cannot pass on input it cannot read: no input, a figures file missing, empty or
garbled, a missing or garbled unmet list, a Monte Carlo file with fewer runs than spec.yaml asks
or without a figure of its rows, a full sweep short of a corner. Each fails with one line and a
non-zero exit, through `make check` (on copies of the real build's figures in a build folder of
its own) and, for no arguments at all (make always passes some), through the command. The
pre-layout check (`make schematic-check`) passes on the real build's schematic view with the
real unmet list, whose extracted-view entry it does not hold against it, and fails on a schematic
figure past its limit that the list does not hold."""
import json
import os
import shutil
import subprocess
import sys

import pytest

from gapass import check
from gapass.design import ROOT, SpecError, default_size, load_spec

SIZE = default_size()
BUILD = ROOT / "build" / SIZE
INPUTS = ("figures.json", "mc_ci_schematic.json", "mc_ci_extracted.json")
# what each target's spec check reads
HELD = {"check": INPUTS, "schematic-check": ("figures_schematic.json", "mc_ci_schematic.json")}
spec = load_spec()


def run_check(*args):
    r = subprocess.run([sys.executable, "-m", "gapass.check", *map(str, args)], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    return r.returncode, r.stdout, r.stderr


@pytest.fixture
def b(tmp_path, main_build):
    """A build folder holding copies of the real build's spec-check inputs."""
    main_build("check")
    d = tmp_path / "b"
    d.mkdir()
    for n in sorted({n for names in HELD.values() for n in names}):
        shutil.copy(BUILD / n, d / n)
    return d


def make_check(b, tmp_path, unmet=None, target="check"):
    """`make check` (or `make schematic-check`) in B=b with its inputs held as they are (-o: never
    remade from the netlist), so that only the spec check runs on them."""
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "B", "SIZE", "JOBS", "UNMET", "GAPASS_SPEC", "GAPASS_DESIGN")}
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    env.update(PDK="ihp-sg13g2", HOME=str(home))
    held = [f"--old-file={b / n}" for n in HELD[target]]
    extra = []
    if unmet is not None:
        extra = [f"UNMET={unmet}", f"--old-file={unmet}"]
    r = subprocess.run(["make", "-C", str(ROOT), target, f"B={b}", *held, *extra], env=env,
                       capture_output=True, text=True, timeout=600)
    return r.returncode, r.stdout + r.stderr


def one_check_line(out):
    lines = [l for l in out.splitlines() if l.startswith("check: ")]
    assert len(lines) == 1, out[-3000:]
    assert "Traceback" not in out
    return lines[0]


def test_the_real_inputs_pass_through_make(b, tmp_path):
    rc, out = make_check(b, tmp_path)
    assert rc == 0, out[-3000:]
    assert (b / "check.json").exists() and (b / "check.txt").read_text().rstrip().endswith("spec check passed")


def test_the_real_schematic_inputs_pass_the_schematic_check_through_make(b, tmp_path):
    """The real unmet list holds a miss of the extracted view (Monte Carlo): the schematic view's
    check prints it as not checked and neither passes nor fails on it."""
    assert any(u["view"] == "extracted" for u in check.load_unmet()["misses"])
    rc, out = make_check(b, tmp_path, target="schematic-check")
    assert rc == 0, out[-3000:]
    text = (b / "schematic" / "check.txt").read_text()
    assert text.rstrip().endswith("spec check passed (schematic view only)"), text[-3000:]
    assert "(the extracted view: not checked by this run)" in text, text[-3000:]
    assert json.loads((b / "schematic" / "check.json").read_text())["views"] == ["schematic"]
    assert not (b / "check.json").exists()


def test_a_schematic_miss_not_listed_fails_the_schematic_check_through_make(b, tmp_path):
    p = b / "figures_schematic.json"
    recs = json.loads(p.read_text())
    r = next(r for r in recs if (r["name"], r["corner"]) == ("iq", "typical"))
    r["value"] = 60.5                                       # iq <= 60 uA
    p.write_text(json.dumps(recs))
    rc, out = make_check(b, tmp_path, target="schematic-check")
    assert rc != 0, out[-3000:]
    assert f"make: the spec check failed (table: {b}/schematic/check.txt)" in out, out[-3000:]
    assert "  binding row iq misses at 1 corner(s) in the schematic view (worst iq 60.5 uA at typical)" in out, out[-3000:]
    assert not (b / "schematic" / "check.json").exists()


def test_views_other_than_schematic_and_extracted_fail(b):
    for views in ("schematic,schematic", "layout", ""):
        rc, out, err = run_check(b / "figures_schematic.json", "--views", views)
        assert rc != 0 and err.startswith(f"check: --views {views}: give schematic and/or extracted"), err


@pytest.mark.parametrize("name", INPUTS)
@pytest.mark.parametrize("damage, says", [
    ("missing", "cannot be read"),
    ("empty", "holds no figures"),
    ("garbled", "is not JSON"),
    ("cut", "is not JSON"),
    ("record", "a record without"),
])
def test_a_missing_or_garbled_input_fails_through_make(b, tmp_path, name, damage, says):
    p = b / name
    text = p.read_text()
    if damage == "missing":
        p.unlink()
    elif damage == "empty":
        p.write_text("[]")
    elif damage == "garbled":
        p.write_text("figures: none\n")
    elif damage == "cut":
        p.write_text(text[: len(text) // 2])
    else:
        recs = json.loads(text)
        del recs[len(recs) // 2]["value"]
        p.write_text(json.dumps(recs))
    rc, out = make_check(b, tmp_path)
    assert rc != 0, out[-3000:]
    line = one_check_line(out)
    assert says in line and name in line, line
    assert not (b / "check.json").exists()


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    ("misses: [\n", "is not YAML"),
    ("- row: vout\n", "not a mapping of exactly misses: and not_built:"),
    ("misses:\n  - row: vout\nnot_built: []\n", "misses[0] lacks"),
])
def test_a_missing_or_garbled_unmet_list_fails_through_make(b, tmp_path, text, says):
    u = tmp_path / "unmet.yaml"
    if text is not None:
        u.write_text(text)
    rc, out = make_check(b, tmp_path, unmet=u)
    assert rc != 0, out[-3000:]
    assert says in one_check_line(out)


def _mc(b, view, edit):
    p = b / f"mc_ci_{view}.json"
    p.write_text(json.dumps(edit(json.loads(p.read_text()))))


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_a_monte_carlo_file_one_run_short_fails_through_make(b, tmp_path, view):
    last = spec["monte_carlo"]["ci_runs"] - 1
    _mc(b, view, lambda rs: [r for r in rs if not (r["corner"] == "typical" and r["run"] == last)])
    rc, out = make_check(b, tmp_path)
    assert rc != 0
    assert f"  Monte Carlo at typical ({view}) holds {last} runs, fewer than the {last + 1} asked" in out, out[-3000:]


@pytest.mark.parametrize("corner, fig", [("typical", "damping_mid"), ("typical", "pm_imax"),
                                         ("vout_worst", "vout_imax")])
def test_a_monte_carlo_file_without_one_figure_in_one_run_fails_through_make(b, tmp_path, corner, fig):
    _mc(b, "extracted", lambda rs: [r for r in rs if not (r["corner"] == corner and r["run"] == 7 and r["name"] == fig)])
    rc, out = make_check(b, tmp_path)
    assert rc != 0
    assert f"  Monte Carlo at {corner} (extracted): row " in out and f"lacks {fig} in run 7" in out, out[-3000:]


def test_a_monte_carlo_corner_not_run_fails_through_make(b, tmp_path):
    _mc(b, "schematic", lambda rs: [r for r in rs if r["corner"] != "vout_worst"])
    rc, out = make_check(b, tmp_path)
    assert rc != 0 and "  Monte Carlo at vout_worst (schematic) was not run" in out, out[-3000:]


def test_no_input_at_all_fails():
    rc, out, err = run_check()
    assert rc != 0 and err.strip() == "check: nothing to check: give figures files and/or --mc files", err
    assert "passed" not in out


def test_monte_carlo_without_its_scope_fails(b):
    rc, out, err = run_check("--mc", b / "mc_ci_schematic.json")
    assert rc != 0 and "needs exactly one of --mc-scope" in err, err
    rc, out, err = run_check("--mc", b / "mc_ci_schematic.json", "--mc-scope", "full")
    assert rc != 0 and "--mc-scope full needs --size" in err, err


def test_monte_carlo_with_a_stated_run_count(b):
    """--mc-runs N (a Monte Carlo run of `python -m gapass.mc` at corners of its caller's choosing):
    every corner must hold N runs, with every figure of the rows it measures."""
    rc, out, err = run_check("--mc", b / "mc_ci_schematic.json", "--mc-runs", "40", "--views", "schematic")
    assert rc == 0, out[-2000:] + err
    rc, out, err = run_check("--mc", b / "mc_ci_schematic.json", "--mc-runs", "41", "--views", "schematic")
    assert rc != 0 and "holds 40 runs, fewer than the 41 asked" in out, out[-2000:]


def test_two_runs_of_one_figure_do_not_pass():
    recs = [dict(name="vout_noload", value=0.9, unit="V", corner="typical", view="schematic", run=k) for k in (0, 1)]
    fails = check.mc_coverage(recs, spec, check.mc_expected(spec, "ci", views=("schematic",)))
    assert any("holds 2 runs, fewer than the 40 asked" in f for f in fails), fails
    assert any("vout_worst (schematic) was not run" in f for f in fails), fails
    assert any("row vout lacks vout_imax" in f for f in fails), fails
    assert any("row iq lacks iq" in f for f in fails), fails


def test_a_full_sweep_short_of_one_corner_fails():
    from gapass.corners import all_corners
    cids = [cid for cid, _ in all_corners(spec)]
    figs = [dict(name="iq", value=30.0, unit="uA", corner=c, view=v) for c in cids for v in ("schematic", "extracted")]
    assert check.full_coverage(figs, spec, ["schematic", "extracted"]) == []
    gone = [f for f in figs if not (f["corner"] == cids[200] and f["view"] == "extracted")]
    assert check.full_coverage(gone, spec, ["schematic", "extracted"]) == [
        f"the full sweep (extracted) lacks 1 corner(s) of the table, first {cids[200]}"]


def test_the_scopes_ask_what_spec_yaml_says():
    mc = spec["monte_carlo"]
    ci = check.mc_expected(spec, "ci")
    assert set(ci) == {(v, c) for v in ("schematic", "extracted") for c in mc["ci_corners"]}
    assert {n for n, _ in ci.values()} == {mc["ci_runs"]}
    full = check.mc_expected(spec, "full", SIZE)
    assert {n for n, _ in full.values()} == {mc["runs"]}
    assert ("extracted", "typical") in full and full[("extracted", "typical")][1] is None
    with pytest.raises(SpecError):
        check.mc_expected(spec, "some")
