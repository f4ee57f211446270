"""Planted faults that must fail, one per gate: a metal spacing cut (DRC), a gate-to-source short in
one pass unit (LVS), one divider segment drawn 20 % long (the VOUT row on the extracted view)."""
import pytest

from gapass import layout, pex, signoff
from gapass.check import evaluate
from gapass.design import default_size, load_spec
from gapass.flow import netlist
from gapass.ldo import Ldo
from gapass.runner import run_corners

SIZE = default_size()
TOP = Ldo(SIZE).name
spec = load_spec()


@pytest.fixture(scope="module")
def cdl(tmp_path_factory):
    d = tmp_path_factory.mktemp("netlist")
    netlist(SIZE, d)
    return d / f"{TOP}.cdl"


def build(tmp_path, fault):
    gds = tmp_path / f"{TOP}.gds"
    layout.build_gds(SIZE, str(gds), fault=fault)
    return gds


def test_drc_catches_a_metal_spacing_cut(tmp_path):
    r = signoff.drc(build(tmp_path, "metal_spacing"), tmp_path / "drc")
    assert r["violations"] >= 1
    assert any(rule.startswith("M") and ".b" in rule for rule in r["by_rule"]), r["by_rule"]


def test_lvs_catches_a_gate_source_short_in_one_pass_unit(tmp_path, cdl):
    r = signoff.lvs(build(tmp_path, "gs_short"), cdl, tmp_path / "lvs")
    assert not r["match"]


def test_lvs_matches_the_nominal_layout(tmp_path, cdl):
    assert signoff.lvs(build(tmp_path, None), cdl, tmp_path / "lvs")["match"]


def vout_table(tmp_path, fault):
    """VOUT at no load and Imax on the extracted view of a (faulty) layout, at the typical corner."""
    ext = pex.extract(build(tmp_path, fault), TOP, tmp_path)
    corner = spec["ci_corners"]["typical"]
    figures, _ = run_corners(ext, TOP, [("typical", corner)], spec["sizes"][SIZE]["imax"], "extracted",
                             tmp_path / "bench", benches=["op"])
    table, _ = evaluate(figures, spec, [], ["typical"], ["extracted"])
    return [e for e in table if e["row"] == "vout"]


def test_vout_row_catches_a_divider_segment_drawn_20_percent_long(tmp_path):
    nominal = vout_table(tmp_path / "nominal", None)
    assert all(e["passed"] for e in nominal), nominal
    faulty = vout_table(tmp_path / "fault", "divider_long")
    assert not any(e["passed"] for e in faulty), faulty
