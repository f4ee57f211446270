"""What `make` leaves in build/<size>/: every view and report, every figure at every CI corner in
both views, sign-off verdicts, and the independent measurements agreeing with the primary ones.
The build is the one `make test` makes first (`make check`), brought up to date by make when
pytest runs alone (tests/mainbuild.py)."""
import json

import pytest

from gapass.bench import crosscheck
from gapass.design import ROOT, default_size, load_spec
from gapass.ldo import Ldo

SIZE = default_size()
B = ROOT / "build" / SIZE
TOP = Ldo(SIZE).name
spec = load_spec()


@pytest.fixture(scope="module", autouse=True)
def build(main_build):
    assert main_build("check") == B


def load(name):
    p = B / name
    assert p.exists(), f"{p} is missing after `make check`"
    return json.loads(p.read_text())


def test_build_holds_every_view_and_report():
    for f in (f"{TOP}.gds", f"{TOP}.cdl", f"{TOP}.spice", f"{TOP}.pex.spice", f"{TOP}.pexfull.spice",
              f"{TOP}.conly.spice", "figures.json", "check.json",
              "drc/result.json", "lvs/result.json"):
        assert (B / f).exists(), f
    assert list(B.glob("drc/*.lyrdb")) and list(B.glob("lvs/*.lvsdb"))


def test_signoff_verdicts():
    assert load("drc/result.json")["violations"] == 0
    assert load("lvs/result.json")["match"] is True


def test_every_row_measured_at_every_corner_and_view():
    figs = {(f["name"], f["corner"], f["view"]): f for f in load("figures.json")}
    for row in spec["rows"]:
        for fig in row["figures"]:
            for corner in spec["ci_corners"]:
                for view in ("schematic", "extracted"):
                    f = figs.get((fig, corner, view))
                    assert f is not None and f["value"] is not None, (fig, corner, view)
                    assert f["unit"] == row["unit"]


def test_extracted_view_is_really_extracted():
    text = (B / f"{TOP}.pex.spice").read_text()
    assert sum(1 for l in text.splitlines() if l[:1] in "Rr") > 10   # parasitic resistors
    assert sum(1 for l in text.splitlines() if l[:1] in "Cc") > 10   # parasitic capacitors


def test_independent_measurements_agree_in_both_views():
    assert crosscheck(load("figures.json")) == []


def test_check_table_has_no_failure():
    assert load("check.json")["failures"] == []


def test_ci_monte_carlo_ran_at_its_corners_with_fixed_runs():
    mc = spec["monte_carlo"]
    for view in ("schematic", "extracted"):
        recs = load(f"mc_ci_{view}.json")
        assert {r["corner"] for r in recs} == set(mc["ci_corners"])
        for corner in mc["ci_corners"]:
            runs = {r["run"] for r in recs if r["corner"] == corner}
            assert runs == set(range(mc["ci_runs"])), (view, corner)
        assert all(r["value"] is not None for r in recs)
    assert load("check.json")["mc"], "the check did not judge the Monte Carlo runs"


def test_kelvin_sense_extracted_load_regulation_within_0p2_mv_of_the_schematic():
    """The divider taps VOUT at the port by a line that carries no load current (the pass array's
    sense line): the load current's drop along the straps stays inside the loop, so the extracted
    view regulates as well as the schematic, at every CI corner (within 0.2 mV, this test's bound)."""
    figs = {(f["name"], f["corner"], f["view"]): f for f in load("figures.json")}
    for corner in spec["ci_corners"]:
        sch = figs[("load_regulation", corner, "schematic")]
        ext = figs[("load_regulation", corner, "extracted")]
        assert sch["unit"] == ext["unit"] == "mV"
        assert abs(ext["value"] - sch["value"]) <= 0.2, (corner, sch["value"], ext["value"])


def test_layout_is_no_worse_than_2_to_1_and_its_checks_passed():
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(B / f"{TOP}.gds"))
    bb = ly.top_cell().dbbox()
    assert max(bb.width(), bb.height()) / min(bb.width(), bb.height()) <= 2.0, (bb.width(), bb.height())
    assert (B / "layout_check.ok").exists()


def test_committed_layout_report_is_this_layout():
    """reports/<size>/layout.yaml (outline, area, aspect, blocks) is what the layout gives now: the
    report the layout step wrote beside the build's GDS (make keeps it as new as its sources)."""
    assert (ROOT / "reports" / SIZE / "layout.yaml").read_text() == (B / "layout.yaml").read_text()
