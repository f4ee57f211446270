"""Planted faults that must fail, one per gate: a metal spacing cut (DRC), a gate-to-source short in
one pass unit (LVS), one divider segment drawn 20 % long (the VOUT row on the extracted view).
Each faulty layout is drawn and taken through its gate here; the nominal design beside it (its
CDL, its layout's LVS verdict, its extracted netlist) is the real design's build, build/dll-2mA,
which `make test` makes first (tests/mainbuild.py), not built again."""
import json

import pytest

from gapass import layout, pex, signoff
from gapass.check import evaluate
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo
from gapass.runner import run_corners

SIZE = default_size()
TOP = Ldo(SIZE).name
spec = load_spec()


@pytest.fixture(scope="module")
def cdl(main_build):
    return main_build("netlist") / f"{TOP}.cdl"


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


def test_lvs_matches_the_nominal_layout(main_build):
    """The nominal layout against the same CDL as the fault above, through the same gapass.signoff
    LVS: the real design's build ran it (`make lvs`, which stops on a mismatch); its verdict, no
    older than the GDS it judged."""
    main = main_build("lvs")
    result = main / "lvs" / "result.json"
    r = json.loads(result.read_text())
    assert r["match"] is True, r
    assert result.stat().st_mtime >= (main / f"{TOP}.gds").stat().st_mtime


def vout_table(tmp_path, ext):
    """VOUT at no load and Imax on an extracted netlist, at the typical corner."""
    corner = spec["ci_corners"]["typical"]
    figures, _ = run_corners(ext, TOP, [("typical", corner)], spec["sizes"][SIZE]["imax"], "extracted",
                             tmp_path / "bench", benches=["op"])
    table, _ = evaluate(figures, spec, [], ["typical"], ["extracted"])
    return [e for e in table if e["row"] == "vout"]


def test_vout_row_catches_a_divider_segment_drawn_20_percent_long(tmp_path, main_build):
    """The faulty layout drawn, extracted and measured here; the nominal one is the real build's
    extraction (build/dll-2mA), measured by the same bench."""
    nominal = vout_table(tmp_path / "nominal", main_build("pex") / f"{TOP}.pex.spice")
    assert all(e["passed"] for e in nominal), nominal
    fault = tmp_path / "fault"
    faulty = vout_table(fault, pex.extract(build(fault, "divider_long"), TOP, fault))
    assert not any(e["passed"] for e in faulty), faulty
