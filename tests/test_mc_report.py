"""The committed Monte Carlo report (reports/<size>/monte_carlo.yaml, written by `make mc`): it is
the present design's (the netlists it names by sha256 are the build's), it ran spec.yaml's runs at
typical and at every binding row's worst corner of the worst-corner report on both views, and each
row it found not holding stands in the unmet list (and no Monte Carlo miss there is one it found
holding). Its statistics are gapass.check.mc_stats' (min and max read in both orders here), and
it refuses input it cannot read."""
import subprocess
import sys

import pytest
import yaml

from gapass import mcreport
from gapass.check import load_unmet
from gapass.corners import load_report
from gapass.design import ROOT, corner_id, default_size, load_spec
from gapass.ldo import Ldo

SIZE = default_size()
TOP = Ldo(SIZE).name
REPORT = ROOT / "reports" / SIZE / "monte_carlo.yaml"
spec = load_spec()


def committed():
    assert REPORT.exists(), f"{REPORT.relative_to(ROOT)} is missing: run `make mc`"
    return yaml.safe_load(REPORT.read_text())


def test_committed_mc_report_is_this_layouts(main_build):
    rep = committed()
    b = main_build("pex")
    for view, name in (("schematic", f"{TOP}.spice"), ("extracted", f"{TOP}.pex.spice")):
        built = b / name
        assert rep["netlists"][view]["sha256"] == mcreport.sha256(built), \
            f"the committed Monte Carlo ran on another {view} netlist than this build's: run `make mc`"
    assert rep["runs"] == spec["monte_carlo"]["runs"]
    have = {(r["view"], r["row"], r["pvt"]) for r in rep["rows"]}
    typical = corner_id({k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"})
    binding = [r["name"] for r in spec["rows"] if r["binding"]]
    for view in ("schematic", "extracted"):
        for row in binding:
            assert (view, row, typical) in have, (view, row, "typical")
    for w in load_report(SIZE)["rows"]:
        if w["binding"]:
            assert (w["view"], w["row"], w["corner"]) in have, w


def test_every_row_the_report_finds_not_holding_is_in_the_unmet_list_and_no_other():
    rep = committed()
    misses = {(u["row"], u["view"], u["corner"]) for u in load_unmet()["misses"] if u.get("where") == "mc"}
    found = {(r["row"], r["view"], r["pvt"]) for r in rep["rows"] if not r["holds"]}
    assert found == misses


def records(values, fig="vout_noload"):
    return [dict(name=fig, value=v, unit="V", corner="typical", view="schematic", run=k, pvt="tt")
            for k, v in enumerate(values)]


@pytest.mark.parametrize("values", [[0.899, 0.901, 0.9], [0.901, 0.899, 0.9]])
def test_min_and_max_in_either_order(values):
    rows = mcreport.report(records(values) + records([0.9, 0.9, 0.9], "vout_imax"), SIZE,
                           {"schematic": ROOT / "spec.yaml", "extracted": ROOT / "spec.yaml"}, spec)["rows"]
    f = next(f for r in rows for f in r["figures"] if f["figure"] == "vout_noload")
    assert (f["min"], f["max"]) == (0.899, 0.901)


@pytest.mark.parametrize("content", [None, "", "not json", "[]"])
def test_unreadable_monte_carlo_figures_are_refused(tmp_path, content, main_build):
    good = main_build("check") / "mc_ci_schematic.json"
    bad = tmp_path / "mc.json"
    if content is not None:
        bad.write_text(content)
    out = tmp_path / "rep.yaml"
    r = subprocess.run([sys.executable, "-m", "gapass.mcreport", "--size", SIZE, "--schematic", str(ROOT / "spec.yaml"),
                        "--extracted", str(ROOT / "spec.yaml"), "--out", str(out), str(good), str(bad)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and r.stderr.startswith("mcreport: "), r.stderr
    assert not out.exists()


@pytest.mark.parametrize("fig, unit, values, worst", [("vout_noload", "V", [0.885, 0.91, 0.9], 0.885),
                                                      ("iq", "uA", [50.0, 58.0, 40.0], 58.0)])
@pytest.mark.parametrize("flip", [False, True])
def test_the_worst_run_is_the_least_margin_in_either_order(fig, unit, values, worst, flip):
    vals = values[::-1] if flip else values
    recs = [dict(name=fig, value=v, unit=unit, corner="typical", view="schematic", run=k, pvt="tt")
            for k, v in enumerate(vals)]
    if fig == "vout_noload":
        recs += records([0.9] * 3, "vout_imax")
    rows = mcreport.report(recs, SIZE, {"schematic": ROOT / "spec.yaml", "extracted": ROOT / "spec.yaml"}, spec)["rows"]
    (r,) = [r for r in rows if r["row"] == ("vout" if fig == "vout_noload" else "iq")]
    assert (r["worst_figure"], r["worst_value"], r["worst_run"]) == (fig, worst, vals.index(worst))
