"""Middlebrook double injection and Tian's two-injection formula: the arithmetic on toy loops whose T
is known analytically, the crossover reading, and the EA-to-pass split rule on the schematic and on an
extracted-style netlist."""
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gapass import bench
from gapass.design import default_size
from gapass.ldo import Ldo

CASES = Path(__file__).parent / "cases"


def run_toy(case, tmp_path, tag="toy"):
    deck = tmp_path / "deck.sp"
    ctl = bench.middlebrook_control(tag, fmin=1.0, fmax=1e10, ppd=20)
    deck.write_text((CASES / case).read_text() + "\n.control\nset wr_vecnames\nset wr_singlescale\n"
                    + ctl + "\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return bench.read_loop(tmp_path, tag)


def par(*z):
    return 1.0 / sum(1.0 / x for x in z)


def t_norton(f):
    s = 2j * np.pi * f
    zs = par(100e3, 1 / (s * 1e-12))
    zl = par(50e3, 1 / (s * 2e-12))
    return 1e-3 * par(zs, zl) / (1 + s * 1e3 * 1e-9)


def t_thevenin(f):
    s = 2j * np.pi * f
    zl = par(40e3, 1 / (s * 5e-12))
    return 100 * zl / (10e3 + zl) / ((1 + s * 1e3 * 10e-9) * (1 + s * 1e3 * 20e-12))


def exact_crossover(tfun):
    """UGF and PM of an analytic T by bisection on |T| = 1 (dense, no grid error)."""
    lo, hi = 1.0, 1e10
    assert abs(tfun(lo)) > 1 > abs(tfun(hi))
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(tfun(mid)) > 1 else (lo, mid)
    f = math.sqrt(lo * hi)
    fs = np.logspace(0, math.log10(f), 2000)
    ph = np.degrees(np.unwrap(np.angle(tfun(fs))))
    return f, 180.0 + ph[-1]


@pytest.mark.parametrize("case,tfun", [("toy_loop_norton.sp", t_norton), ("toy_loop_thevenin.sp", t_thevenin)])
def test_middlebrook_matches_analytic_loop(case, tfun, tmp_path):
    f, t = run_toy(case, tmp_path)
    want = tfun(f)
    # the whole complex T, magnitude and sign, at every frequency where |T| is not lost in the
    # simulator's precision (far above the crossover |T| reaches 1e-8)
    keep = np.abs(want) > 1e-3
    assert keep.sum() > 100
    assert np.max(np.abs(t - want)[keep] / np.abs(want)[keep]) < 1e-5
    assert t[0].real > 1.0                      # positive at DC for a negative-feedback loop
    ugf, pm = bench.crossover(f, t)
    ugf0, pm0 = exact_crossover(tfun)
    assert ugf == pytest.approx(ugf0, rel=0.01)
    assert pm == pytest.approx(pm0, abs=0.5)
    assert 10 < pm < 170


def run_tian_toy(case, tmp_path, tag="toy"):
    deck = tmp_path / "tian.sp"
    ctl = bench.tian_control(tag, fmin=1.0, fmax=1e10, ppd=bench.TIAN_PPD, vprobe="vprobe", iinj="iinj",
                             node="brk_p")
    deck.write_text((CASES / case).read_text() + "\n.control\nset wr_vecnames\nset wr_singlescale\n"
                    + ctl + "\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", "tian.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    d = np.atleast_2d(np.loadtxt(tmp_path / f"tian_t_{tag}.txt", skiprows=1))
    return d[:, 0], d[:, 1] + 1j * d[:, 2], bench._printed(tmp_path / f"tian_{tag}.txt")


@pytest.mark.parametrize("case,tfun", [("toy_loop_norton.sp", t_norton), ("toy_loop_thevenin.sp", t_thevenin)])
def test_tian_matches_analytic_loop(case, tfun, tmp_path):
    """Tian's formula, evaluated by ngspice on its own grid, gives the analytic T and its crossover."""
    f, t, r = run_tian_toy(case, tmp_path)
    want = tfun(f)
    keep = np.abs(want) > 1e-3
    assert keep.sum() > 100 and not np.allclose(f[:50], np.logspace(0, 10, 201)[:50])   # its own grid
    assert np.max(np.abs(t - want)[keep] / np.abs(want)[keep]) < 1e-5
    assert r["t_dc"] == pytest.approx(tfun(f[0]).real, rel=1e-6) and r["t_dc"] > 1
    ugf0, pm0 = exact_crossover(tfun)
    assert r["ugf"] == pytest.approx(ugf0, rel=0.01)
    assert r["pm"] == pytest.approx(pm0, abs=0.5)


@pytest.mark.parametrize("case", ["toy_loop_norton.sp", "toy_loop_thevenin.sp"])
def test_tian_and_middlebrook_agree_on_the_toys(case, tmp_path):
    (tmp_path / "m").mkdir()
    (tmp_path / "t").mkdir()
    f, tm = run_toy(case, tmp_path / "m")
    _, _, r = run_tian_toy(case, tmp_path / "t")
    ugf, pm = bench.crossover(f, tm)
    tol = {s: t for s, _, t, _ in bench.CROSSCHECKS}
    assert abs(r["pm"] - pm) < 0.2 * tol["pm_noload_tian"]
    assert abs(r["ugf"] / ugf - 1) < 0.2 * tol["ugf_noload_tian"]


def test_tian_formula_on_a_random_unilateral_break():
    """The algebra alone: a break between a driver (current K v_p + Ys v_ea into the probe side) and a
    load Yl; both injections solved from the two node equations (np.linalg.solve). T must be
    K / (Ys + Yl), and Middlebrook agrees."""
    rng = np.random.default_rng(7)
    for _ in range(20):
        k, ys, yl = rng.normal(size=3) + 1j * rng.normal(size=3)
        # node admittances: j_ea = ys v_ea + k v_p (into the EA side), j_p = yl v_p; j_ea + j_p = I, v_p - v_ea = V
        m = np.array([[ys, k + yl], [-1, 1]])
        v_ea1, v_p1 = np.linalg.solve(m, [0, 1])          # voltage source only
        v_ea2, v_p2 = np.linalg.solve(m, [1, 0])          # current source only
        i1 = ys * v_ea1 + k * v_p1                        # probe current, pass side -> EA side
        i2 = ys * v_ea2 + k * v_p2
        a, b, c, d = -i2, -i1, v_p2, v_p1
        x = 2 * (a * d - b * c) - a + d
        assert x / (1 - x) == pytest.approx(k / (ys + yl), rel=1e-9)
        tv, ti = -v_ea1 / v_p1, i2 / (1 - i2)
        assert (tv * ti - 1) / (tv + ti + 2) == pytest.approx(k / (ys + yl), rel=1e-9)


def test_single_injection_alone_is_wrong_on_the_toy(tmp_path):
    """Guard that the toy really loads both sides: voltage injection alone (Tv) misses T."""
    f, t = run_toy("toy_loop_norton.sp", tmp_path)
    raw = np.atleast_2d(np.loadtxt(tmp_path / "lg_v_toy.txt", skiprows=1))
    tv = -(raw[:, 1] + 1j * raw[:, 2]) / (raw[:, 3] + 1j * raw[:, 4])
    assert abs(tv[0]) > 1.3 * abs(t[0])


def test_crossover_two_pole_synthetic():
    a, p1, p2 = 1000.0, 1e3, 3e6
    f = np.logspace(0, 10, 201)
    tfun = lambda ff: a / ((1 + 1j * ff / p1) * (1 + 1j * ff / p2))
    ugf, pm = bench.crossover(f, tfun(f))
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = a^2 with x = f^2
    b, c = p1 ** -2 + p2 ** -2, 1 - a * a
    x = (-b + math.sqrt(b * b - 4 * c * (p1 * p2) ** -2)) / (2 * (p1 * p2) ** -2)
    f0 = math.sqrt(x)
    assert ugf == pytest.approx(f0, rel=0.01)
    assert pm == pytest.approx(180 - math.degrees(math.atan(f0 / p1) + math.atan(f0 / p2)), abs=0.5)


def test_crossover_reports_nan_without_a_crossing():
    f = np.logspace(0, 6, 61)
    ugf, pm = bench.crossover(f, 0.5 / (1 + 1j * f / 1e3))
    assert math.isnan(ugf) and math.isnan(pm)
    ugf, pm = bench.crossover(f, 1e9 / (1 + 1j * f / 1e3))
    assert math.isnan(ugf) and math.isnan(pm)


def test_split_on_the_schematic():
    ldo = Ldo(default_size())
    sub = bench.read_subckt(ldo.spice(), ldo.name)
    sp = bench.split_gate(sub)
    devs = ldo.devices()
    gate = next(d.nets[1] for d in devs if d.role == "pass")
    assert sp.probe_node == gate
    # EA output side: every MOS with a drain or source (not gate) on the pass-gate net
    want = sorted(f"XM{d.name}" for d in devs if d.kind in ("nmos", "pmos") and d.role != "pass"
                  and gate in (d.nets[0], d.nets[2]))
    assert want and sorted(n for n, _, _ in sp.ea_terminals) == want
    assert len(sp.pass_devices) == sum(d.role == "pass" for d in devs)
    lines = sp.text.splitlines()
    assert any(l.startswith(".subckt") and l.split()[-2:] == [bench.BRK_EA, gate] for l in lines)
    # the Miller compensation (capacitor, and its series resistor if any) and the pass gates stay on
    # the pass side
    cc = [d for d in devs if d.role == "cc"]
    assert any(d.kind == "cmim" for d in cc)
    for d in cc:
        assert d.ngspice() in sp.text.splitlines()
    for l in lines:
        if l.split()[0] in sp.pass_devices:
            assert l.split()[2] == gate
        if l.split()[0] in want:
            assert bench.BRK_EA in l.split()[1:4:2] and gate not in l.split()[1:4:2]


def test_split_on_extracted_style_netlist():
    sub = bench.read_subckt((CASES / "ldo_pexlike.sp").read_text(), "ldo_pexlike")
    assert sub.pins == ["VSS", "VOUT", "VIN", "VREF"]
    sp = bench.split_gate(sub)
    assert sp.probe_node == "a_800_450#"
    assert sorted(n for n, _, _ in sp.ea_terminals) == sorted(["X42", "X43", "X44", "X45", "X48", "X49"])
    assert {t for _, t, _ in sp.ea_terminals} == {"d"}
    assert len(sp.pass_devices) == 40
    assert {"a_1200_300#", "a_1200_1200#", "a_1500_500#", "a_800_460#"} <= set(sp.cluster_nodes)
    text = sp.text
    assert "X65 a_1500_500# VOUT cap_cmim" in text          # the Miller capacitor stays
    assert "R0 a_800_450# a_800_460# 1.52" in text          # parasitics untouched
    assert text.count(bench.BRK_EA) == 1 + 6


def test_split_refuses_a_block_without_pass_device():
    text = ".subckt b VIN VOUT VREF VSS\nXM1 VOUT g VSS VSS sg13_lv_nmos w=1u l=1u\n.ends b\n"
    with pytest.raises(bench.BenchError, match="no pass device"):
        bench.split_gate(bench.read_subckt(text, "b"))
    text = ".subckt b VIN VOUT VREF VSS\nXM1 VOUT g VIN VIN sg13_lv_pmos w=1u l=1u\n.ends b\n"
    with pytest.raises(bench.BenchError, match="no MOS drain"):
        bench.split_gate(bench.read_subckt(text, "b"))


def exact_gain_margin(tfun, phase=bench.GM_PHASE):
    """-dB |T| where the analytic T's unwrapped phase first reaches `phase` (dense grid, bisection)."""
    fs = np.logspace(0, 10, 200001)
    ph = np.degrees(np.unwrap(np.angle(tfun(fs))))
    k = int(np.nonzero(ph <= phase)[0][0])
    lo, hi = fs[k - 1], fs[k]
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        p = np.degrees(np.unwrap(np.angle(tfun(np.array([fs[k - 1], mid])))))[-1]
        lo, hi = (mid, hi) if p > phase else (lo, mid)
    return -20 * math.log10(abs(tfun(math.sqrt(lo * hi))))


def test_gain_margin_on_the_three_pole_toy(tmp_path):
    """Middlebrook's T and Tian's T (each simulated on its own grid) both give the analytic gain
    margin of the three-pole toy loop; 6 dB (a factor of 2 in T) is far outside their agreement."""
    (tmp_path / "m").mkdir()
    (tmp_path / "t").mkdir()
    f, t = run_toy("toy_loop_thevenin.sp", tmp_path / "m")
    _, _, r = run_tian_toy("toy_loop_thevenin.sp", tmp_path / "t")
    want = exact_gain_margin(t_thevenin)
    assert 3 < want < 40
    assert bench.gain_margin(f, t) == pytest.approx(want, abs=0.1)
    ft, tt, _ = run_tian_toy("toy_loop_thevenin.sp", tmp_path / "t")
    assert bench.gain_margin(ft, tt) == pytest.approx(want, abs=0.1)
    assert bench.gain_margin(f, 2 * t) == pytest.approx(want - 20 * math.log10(2), abs=0.1)


def test_gain_margin_reads_a_phase_that_just_crosses_minus_180_on_any_grid():
    """A phase that dips 1 deg past -180 and comes back, then crosses for good a decade later (as
    the extracted loop's at Imax): the margin is read at the dip on every grid from 20 to 4 points
    a decade (the dip's centre on none of them), not at the later crossing 20 dB away."""
    f = np.logspace(0, 10, 401)                               # 40 points a decade
    c, w = 7.53, 0.3
    ph = -90 - 91 * np.exp(-((np.log10(f) - c) / w) ** 2) - 200 * (np.log10(f) > 8.5) * (np.log10(f) - 8.5)
    mag = 1e4 / (1 + f / 1e3)
    t = mag * np.exp(1j * np.radians(ph))
    f_cross = 10 ** (c - w * math.sqrt(math.log(91 / 90)))     # where the dip first reaches -180
    at_dip = -20 * math.log10(1e4 / (1 + f_cross / 1e3))
    for step in (2, 4, 6, 10):
        assert bench.gain_margin(f[::step], t[::step]) == pytest.approx(at_dip, abs=0.5), step
