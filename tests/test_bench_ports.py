"""The benches wire the block by port name and find the EA-to-pass break by rule: the schematic
rewritten in an extractor's style (other port order, other device and node names, the pass-gate
net split into subnodes by milliohm resistors, the Miller capacitor on its own subnode) must give
the schematic's figures to the simulator's precision. (rhigh bodies stay on VSS here: floating
them, as Magic does, removes their substrate capacitance and moved PM by about 0.06 deg.) The
extracted-style case written for the tests in tests/cases (not Magic's output; floating bodies,
real parasitics) must run through every bench with agreeing cross-checks. The schematic's figures
are those `make` measured at the typical corner (build/dll-2mA, tests/mainbuild.py); the
rewritten netlist runs here."""
import json
import math
from pathlib import Path

import pytest

from gapass import bench
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo
from gapass.netlist import Device, subckt

SPEC = load_spec()
SIZE = default_size()
CASES = Path(__file__).parent / "cases"
TYPICAL = "typical"


def corner(name):
    return {k: v for k, v in SPEC["ci_corners"][name].items() if k != "why"}


def extractor_style(ldo):
    """The schematic of record, renamed and re-wired the way an extractor might write it."""
    devs = ldo.devices()
    gate = next(d.nets[1] for d in devs if d.role == "pass")
    out, k = [], 0
    subs = ["a_10_10#", "a_10_20#", "a_10_30#"]
    for d in reversed(devs):
        nets = list(d.nets)
        if d.role == "pass":
            nets[1] = subs[k % 3]
        elif d.role == "cc":
            nets = ["a_99_99#" if n == gate else n for n in nets]
        else:
            nets = ["a_5_5#" if n == gate else n for n in nets]
        nets = [n if n in bench.PIN_NAMES or n.startswith("a_") else f"n_{n}_x" for n in nets]
        out.append(Device(str(k), d.kind, tuple(nets), d.w, d.l, d.ng, d.m, d.role))
        k += 1
    text = subckt("blk_ext", out, pins=("VSS", "VREF", "VOUT", "VIN"))
    lines = text.splitlines()
    # X<kind-letter><k> -> X<k>: extractor names carry no meaning
    lines = ["X" + l[2:] if l.startswith(("XM", "XR", "XC")) else l for l in lines]
    res = ["R100 a_5_5# a_10_10# 0.001", "R101 a_10_10# a_10_20# 0.001", "R102 a_10_20# a_10_30# 0.001",
           "R103 a_10_20# a_99_99# 0.001"]
    return "\n".join(lines[:-1] + res + lines[-1:]) + "\n"


def run(net, sub, view, workdir):
    figs = bench.run_benches(net, sub, TYPICAL, corner(TYPICAL), SPEC["sizes"][SIZE]["imax"], view,
                             workdir, jobs=2)
    assert all(f["value"] is not None and math.isfinite(f["value"]) for f in figs), \
        [f for f in figs if f["value"] is None]
    return {f["name"]: f for f in figs}


def made(main):
    """The schematic's figures at the typical corner, as `make` measured them (the same benches
    that run() runs, on the schematic of record)."""
    figs = [f for f in json.loads((main / "figures_schematic.json").read_text()) if f["corner"] == TYPICAL]
    assert figs and all(f["value"] is not None and math.isfinite(f["value"]) for f in figs), \
        [f for f in figs if f["value"] is None]
    return {f["name"]: f for f in figs}


@pytest.fixture(scope="module")
def both(tmp_path_factory, main_build):
    d = tmp_path_factory.mktemp("ports")
    main = main_build(f"build/{SIZE}/figures_schematic.json")
    ldo = Ldo(SIZE)
    assert (main / f"{ldo.name}.spice").read_text() == ldo.spice()     # the schematic of record
    ext = d / "ext.sp"
    ext.write_text(extractor_style(ldo))
    return made(main), run(ext, "blk_ext", "extracted", d / "run"), ext


def test_rewritten_netlist_has_other_pins_and_names(both):
    _, _, ext = both
    sub = bench.read_subckt(ext.read_text(), "blk_ext")
    assert sub.pins == ["VSS", "VREF", "VOUT", "VIN"]
    sp = bench.split_gate(sub)
    assert sp.probe_node == "a_5_5#"
    assert set(sp.cluster_nodes) == {"a_5_5#", "a_10_10#", "a_10_20#", "a_10_30#", "a_99_99#"}


def test_same_figures_whatever_the_port_order_and_names(both):
    sch, ext, _ = both
    assert set(sch) == set(ext)
    # damping: the ring-down fit of a weakly resonant state (zeta ~0.65) moved by up to 0.006 with
    # the element order (the transient's time steps differ); the Zout fit by under 1e-3. Dropout
    # (a crossing read off a 2 mV VIN sweep) moved by 0.012 mV once the pass array's 28 dummies
    # joined the netlist: 0.02 mV, a thousandth of its value
    tol = {"V": 1e-5, "mV": 0.02, "uA": 1e-3, "dB": 5e-3, "deg": 0.01, "1": 0.01}
    for name, f in sch.items():
        a, b = f["value"], ext[name]["value"]
        assert ext[name]["unit"] == f["unit"] and ext[name]["view"] == "extracted"
        if f["unit"] == "Hz":
            assert b == pytest.approx(a, rel=1e-4), name
        elif f["bench"] == "zout":
            assert b == pytest.approx(a, abs=1e-3), name
        else:
            assert b == pytest.approx(a, abs=tol[f["unit"]]), name


def test_handmade_extracted_case_runs_every_bench(tmp_path):
    figs = bench.run_benches(CASES / "ldo_pexlike.sp", "ldo_pexlike", TYPICAL, corner(TYPICAL),
                             SPEC["sizes"][SIZE]["imax"], "extracted", tmp_path, jobs=2)
    bad = [f for f in figs if f["value"] is None or "error" in f]
    assert not bad, bad
    assert bench.crosscheck(figs) == []
    v = {f["name"]: f["value"] for f in figs}
    assert 0 < v["pm_noload"] < 180 and 0 < v["pm_imax"] < 180
