"""Bench plumbing without the regulator: netlist text, port wiring, spec numbers in the decks, and
the post-processing (dropout, sine fit) on data whose answer is known."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gapass import bench
from gapass.design import default_size, load_spec
from gapass.kit import find_kit
from gapass.ldo import Ldo

CASES = Path(__file__).parent / "cases"


def test_spice_numbers():
    assert bench.spice_number("1.5k") == pytest.approx(1500)
    assert bench.spice_number("2meg") == pytest.approx(2e6)
    assert bench.spice_number("3.3f") == pytest.approx(3.3e-15)
    assert bench.spice_number("10") == 10
    assert bench.spice_number("1e-3") == pytest.approx(1e-3)
    assert bench.spice_number("rhigh") is None
    # a sign is kept (it was dropped before: -1 read as 1)
    assert bench.spice_number("-1") == -1 and bench.spice_number("-2.5k") == pytest.approx(-2500)
    assert bench.spice_number("+3u") == pytest.approx(3e-6)


def test_read_subckt_continuations_comments_and_case():
    text = """* top comment
.SUBCKT blk vss Vout VIN vref params: k=1
XM1 VOUT g VIN VIN sg13_lv_pmos
+ w=1u l = 0.13u ng=1 ; trailing comment
R1 g g2 12.5 $ parasitic
C1 g2 vss 1f
.ENDS
.end
"""
    sub = bench.read_subckt(text, "BLK")
    assert sub.pins == ["vss", "Vout", "VIN", "vref"]
    assert sub.params == ["params:", "k=1"]
    devs = sub.devices()
    assert [d.name for d in devs] == ["XM1", "R1", "C1"]
    assert devs[0].nodes == ["VOUT", "g", "VIN", "VIN"] and devs[0].mos_type() == "pmos"
    assert devs[0].toks[-2] == "l=0.13u"
    assert devs[1].is_plain_r() and not devs[2].is_plain_r()
    assert sub.pin("VOUT") == "Vout"
    out = sub.text()
    assert ".end\n" not in out.lower().replace(".ends", "")
    assert bench.read_subckt(out, "blk").pins == sub.pins


def test_dut_nodes_follow_the_port_order():
    assert bench.dut_nodes(["VSS", "VOUT", "VIN", "VREF"]) == "0 vout vin vref"
    assert bench.dut_nodes(["vin", "vout", "vref", "vss", "x1"], {"X1": "brk"}) == "vin vout vref 0 brk"
    with pytest.raises(bench.BenchError, match="not one of"):
        bench.dut_nodes(["VIN", "VOUT", "VREF", "VSS", "SUB"])
    with pytest.raises(bench.BenchError, match="no pin VREF"):
        bench.dut_nodes(["VIN", "VOUT", "VSS"])


def test_split_vin_gives_every_vin_terminal_its_own_pin():
    ldo = Ldo(default_size())
    sub = bench.read_subckt(ldo.spice(), ldo.name)
    text, br = bench.split_vin(sub)
    want = sum(d.nets.count("VIN") for d in ldo.devices())
    assert len(br) == want
    body = [l for l in text.splitlines() if l[:1] in "XRC"]
    assert not any("VIN" in l.split()[1:5] for l in body)
    head = next(l for l in text.splitlines() if l.startswith(".subckt"))
    assert head.split()[2:6] == list(bench.PIN_NAMES) and len(head.split()) == 6 + want


def test_dropout_from_known_curve():
    spec = load_spec()
    d, vin_nom = spec["dropout"], spec["supply"]["vin_nom"]
    start, stop, step = d["vin_sweep"]
    vin = np.arange(start, stop - 1e-12, -abs(step))
    vout = np.minimum(0.9, vin - 0.1)           # 100 mV headroom, flat above
    assert bench.dropout_from_sweep(vin, vout, vin_nom, d["fall_pct"]) == pytest.approx(0.1, abs=1e-9)
    vout2 = np.minimum(0.9, vin - 0.1) + 0.005 * (vin - vin_nom)   # line regulation slope too
    thr = 0.9 * (1 - d["fall_pct"] / 100)
    # VOUT = vin - 0.1 + 0.005 (vin - vin_nom) = thr  ->  vin_x
    vx = (thr + 0.1 + 0.005 * vin_nom) / 1.005
    assert bench.dropout_from_sweep(vin, vout2, vin_nom, d["fall_pct"]) == pytest.approx(vx - thr, abs=1e-9)
    assert math.isnan(bench.dropout_from_sweep(vin, np.full_like(vin, 0.9), vin_nom, d["fall_pct"]))


def test_sine_amplitude_on_a_nonuniform_grid():
    rng = np.random.default_rng(1)
    f = 1e5
    t = np.sort(np.concatenate([[0.0, 4e-5], rng.uniform(0, 4e-5, 6000)]))
    y = 0.9 + 1e-4 * np.sin(2 * np.pi * f * t + 0.7) + 1e-3 * np.exp(-t / 1e-6)
    assert bench.sine_amplitude(t, y, f, 1e-5) == pytest.approx(1e-4, rel=2e-3)


def test_decks_carry_the_spec_numbers(tmp_path):
    spec = load_spec()
    size = default_size()
    ldo = Ldo(size)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    kit = find_kit()
    for name, c in spec["ci_corners"].items():
        corner = {k: v for k, v in c.items() if k != "why"}
        decks = bench.plan(net, ldo.name, name, corner, spec["sizes"][size]["imax"], "schematic", tmp_path)
        assert sorted(d.bench for d in decks) == sorted(bench._DECK_FIGS)
        for dk in decks:
            text = bench.write_deck(dk, kit).read_text()
            assert f".lib {kit.lib['mos']} {c['mos']}" in text
            assert f".lib {kit.lib['res']} {c['res']}" in text
            assert f".lib {kit.lib['cap']} {c['cap']}" in text
            assert f".temp {c['temp_c']}" in text
            assert f"Vref vref 0 DC {spec['supply']['vref']}" in text
            assert (dk.folder / ".spiceinit").read_text() == kit.spiceinit()
            if dk.bench == "dropout":
                a, b, st = spec["dropout"]["vin_sweep"]
                assert f"dc vvin {a} {b} {-abs(st)}" in text
            elif dk.bench == "dropout_op":
                # bisection between VIN nominal and the sweep's low end, threshold fall_pct below
                assert f"alter vvin dc={spec['supply']['vin_nom']}" in text
                assert f"set lo = {min(spec['dropout']['vin_sweep'][:2])}" in text
                assert f"* {1 - spec['dropout']['fall_pct'] / 100}" in text
            else:
                assert f" {c['vin']}" in text
            if dk.bench in ("op", "branches", "startup", "loop_noload", "tian"):
                assert re.search(r"^Iload vout 0 DC 0(\.0*)?$", text, re.M) or \
                    re.search(r"^alter iload dc=0(\.0*)?$", text, re.M)
            if dk.bench in ("op", "dropout", "psrr_ac", "loop_imax", "step", "psrr_tran", "dropout_op",
                            "psrr_oct", "tian", "step_g"):
                assert f"{spec['sizes'][size]['imax']}" in text
            if dk.bench in ("step", "step_g"):
                rise = next(float(r["rise_s"]) for r in spec["rows"] if r["name"] == "step_undershoot")
                assert f" {bench.STEP_T0 + rise if dk.bench == 'step' else bench.STEPG_T_ON + rise} " in text
            if dk.bench == "psrr_oct":
                fp = next(float(r["freq_hz"]) for r in spec["rows"] if r["name"] == "psrr_100k")
                assert f" {fp * (1 + 1e-9)}" in text
