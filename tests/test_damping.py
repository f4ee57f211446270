"""Damping of the closed-loop pole pairs, both ways (gapass.damping): the rational fit of the output
impedance (the zout bench's control lines and reading) and the ring-down fit after a small load step
(the ring bench's sources, control lines and reading), on toy circuits in plain SPICE whose pole
pairs are known exactly, and on analytic curves; and the cross-check of the two."""
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gapass import bench, damping
from gapass.measure import CROSSCHECKS, ZETA_GATE, crosscheck

CASES = Path(__file__).parent / "cases"
TOY_IMAX = 1.0      # the toys are linear: a load step of 0.05 % of 1 A swings VOUT some 10 mV


def run_toy(case, params, tmp_path):
    """Both benches' control lines on a toy: (primary figures, second figures)."""
    net = (CASES / case).read_text() + "".join(f".param {k}={v}\n" for k, v in params.items())
    ac = bench._env.get_template("dcac/zout.j2").render(o="", **damping.zout_context(TOY_IMAX))
    (tmp_path / "ac.sp").write_text(net + ".control\nset wr_vecnames\nset wr_singlescale\nset numdgt = 12\n"
                                    + ac + "\n.endc\n.end\n")
    (tmp_path / "tran.sp").write_text(net + damping.ring_lines(damping.ring_steps(TOY_IMAX)) + "\n.end\n")
    for deck in ("ac.sp", "tran.sp"):
        r = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    return damping.zout_parse(tmp_path), damping.ring_parse(tmp_path)


def pair(coeffs):
    """(zeta, fn) of the complex pole pair of a quadratic a s^2 + b s + c."""
    a, b, c = coeffs
    return b / (2 * math.sqrt(a * c)), math.sqrt(c / a) / (2 * math.pi)


# toy_tank.sp: (Rl + sL) || R || C
def tank(r, l=100e-9, rl=0.5, c=158e-12):
    return pair((l * c, l / r + rl * c, 1 + rl / r))


# toy_regulator.sp: s^2 + (p1 + p2) s + p1 p2 (1 + T0)
def regulator(c1, c2, r1=100e3, r2=1e3, gm1=1e-3, gm2=10e-3):
    p1, p2 = 1 / (r1 * c1), 1 / (r2 * c2)
    return pair((1.0, p1 + p2, p1 * p2 * (1 + gm1 * r1 * gm2 * r2)))


TOYS = [
    ("toy_tank.sp", dict(rpar=42), tank(42)),
    ("toy_tank.sp", dict(rpar=21), tank(21)),
    ("toy_regulator.sp", dict(c1="23.8p", c2="6.65p"), regulator(23.8e-12, 6.65e-12)),
    ("toy_regulator.sp", dict(c1="47.8p", c2="3.32p"), regulator(47.8e-12, 3.32e-12)),
]


@pytest.mark.parametrize("case,params,exact", TOYS, ids=[f"{c[:-3]}-zeta{e[0]:.2f}" for c, _, e in TOYS])
def test_both_ways_read_a_known_pair(case, params, exact, tmp_path):
    """One pole pair near 40 MHz at zeta 0.3 and 0.6, on a flat floor (the tank's lossy inductor, the
    regulator's zero at its first pole): both readings within 2 % of the exact zeta, at each of the
    three loads (the toys are linear: the same pair)."""
    zeta, fn = exact
    assert 30e6 < fn < 50e6 and (0.28 < zeta < 0.32 or 0.58 < zeta < 0.62)
    prim, sec = run_toy(case, params, tmp_path)
    for tag, _ in damping.LOADS:
        assert prim[f"damping_{tag}"] == pytest.approx(zeta, rel=0.02), tag
        assert sec[f"damping_{tag}_tran"] == pytest.approx(zeta, rel=0.02), tag
    f, (z,) = bench._complex_cols(tmp_path / "zout_noload.txt", 1)
    assert damping.peak_dampings(f, z) == [pytest.approx((fn, zeta), rel=0.01)]


TWO_TANKS = [("1m", 42), (35, 42), (35, 21)]


@pytest.mark.parametrize("rs,rpar", TWO_TANKS, ids=[f"rs{a}-rpar{b}" for a, b in TWO_TANKS])
def test_two_pairs_and_a_plateau(rs, rpar, tmp_path):
    """toy_two_tanks.sp: pairs near 8 MHz (zeta 0.70) and 40 MHz (0.31, or 0.60 with rpar 21) in
    series, and with Rs a plateau of |Zout| above 100 MHz. The figure is the least zeta, both ways
    within 1 %, and the fit of Zout finds both pairs. (The half-power width of |Zout|'s peaks read
    the 40 MHz pair 1.5 % and 7 % off in the first two, and found no peak of it in the third: the
    two pairs make one broad hump; see gapass.damping.)"""
    slow, fast = pair((1e-6 * 396e-12, 1e-6 / 36, 1.0)), tank(rpar)
    assert 0.68 < slow[0] < 0.72 and fast[0] < slow[0]
    prim, sec = run_toy("toy_two_tanks.sp", dict(rs=rs, rpar=rpar), tmp_path)
    assert prim["damping_noload"] == pytest.approx(fast[0], rel=0.01)
    assert sec["damping_noload_tran"] == pytest.approx(fast[0], rel=0.01)
    f, (z,) = bench._complex_cols(tmp_path / "zout_noload.txt", 1)
    (f1, z1), (f2, z2) = damping.peak_dampings(f, z)
    assert (f1, z1) == pytest.approx(slow[::-1], rel=0.01) and (f2, z2) == pytest.approx(fast[::-1], rel=0.01)


# --------------------------------------------------------------------------------------------
# the readings on analytic curves
# --------------------------------------------------------------------------------------------

def bandpass(f, zeta, fn=37e6, floor_hz=1e3, k=1e3):
    """K s / (s^2 + 2 zeta wn s + wn^2), times (1 + w0 / s): a flat floor below w0, as a regulator's."""
    s, wn = 2j * np.pi * f, 2 * np.pi * fn
    return k * s / (s ** 2 + 2 * zeta * wn * s + wn ** 2) * (1 + 2 * np.pi * floor_hz / s)


@pytest.mark.parametrize("zeta", [0.05, 0.2, 0.35, 0.5, 0.7, 0.9])
def test_zout_fit_does_not_depend_on_the_grid(zeta):
    """On the bench's grid (ZOUT_PPD a decade), half of it and twice it, shifted against the peak,
    the fit reads the exact zeta (a rational function is what it fits)."""
    for ppd in (damping.ZOUT_PPD // 2, damping.ZOUT_PPD, 2 * damping.ZOUT_PPD):
        for shift in (0.0, 0.37):
            f = np.logspace(shift / ppd, 10, int(10 * ppd))
            assert damping.zout_damping(f, bandpass(f, zeta)) == pytest.approx(zeta, rel=1e-3), (ppd, shift)


def test_zout_fit_on_two_close_pairs_and_without_a_pair():
    """Two pairs that make one hump of |Zout| (as at ss, res_wcs, cap_bcs, -40 C on dll-2mA: 25 MHz
    at 0.41 beside 37 MHz at 0.75): the least zeta exactly. A small pair (swing under MODE_MIN of
    the largest) does not count. Monotonic R || C and a real pole pair (zeta 1.5, still a hump):
    no resonance."""
    f = np.logspace(0, 10, 401)
    z = bandpass(f, 0.41, 25e6) + bandpass(f, 0.75, 37e6, k=2e3)
    assert damping.zout_damping(f, z) == pytest.approx(0.41, rel=1e-3)
    assert [round(fn / 1e6) for fn, _ in damping.peak_dampings(f, z)] == [25, 37]
    small = bandpass(f, 0.4) + bandpass(f, 0.05, 70e6, k=0.02 * 1e3)
    assert damping.zout_damping(f, small) == pytest.approx(0.4, rel=1e-3)
    s = 2j * np.pi * f
    assert damping.zout_damping(f, 100 / (1 + s * 100 * 1e-12)) == damping.ZETA_NONE
    assert damping.zout_damping(f, bandpass(f, 1.5)) == damping.ZETA_NONE


def test_zout_fit_that_does_not_fit_is_an_error():
    f = np.logspace(0, 10, 401)
    z = bandpass(f, 0.3) * np.exp(1j * np.random.default_rng(5).uniform(-1, 1, len(f)))
    with pytest.raises(bench.BenchError, match="Zout fit"):
        damping.zout_damping(f, z)


def modes_wave(t, modes, slow=(2e-3, 3e-6), const=0.9):
    """const + a slow exponential + damped cosines [(amplitude, zeta, fn, phase)]."""
    v = const + slow[0] * np.exp(-t / slow[1])
    for a, zeta, fn, ph in modes:
        wn = 2 * np.pi * fn
        v = v + a * np.exp(-zeta * wn * t) * np.cos(wn * math.sqrt(1 - zeta ** 2) * t + ph)
    return v


def test_ringdown_fit_separates_modes():
    """Three pairs as on dll-2mA at no load (7 MHz at 0.84, 38 MHz at 0.32, 78 MHz at 0.62) and a
    slow settling tail, sampled on an uneven grid: the least zeta within 1 %; a small mode below
    MODE_MIN of the largest is not counted; a growing mode reads negative; two real
    exponentials alone read ZETA_NONE."""
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 700e-9, 14000))
    modes = [(3e-3, 0.84, 7.3e6, 0.3), (5e-3, 0.32, 38.6e6, -1.0), (1e-3, 0.62, 78e6, 2.0)]
    assert damping.ringdown_damping(t, modes_wave(t, modes), 23e-9) == pytest.approx(0.32, rel=0.01)
    small = modes + [(0.04 * 5e-3, 0.1, 55e6, 0.0)]
    assert damping.ringdown_damping(t, modes_wave(t, small), 23e-9) == pytest.approx(0.32, rel=0.01)
    grow = [(5e-3, 0.32, 38.6e6, 0.0), (2e-4, -0.02, 20e6, 0.0)]     # 4 % at the start
    assert damping.ringdown_damping(t, modes_wave(t, grow), 23e-9) < 0
    v = 0.9 + 1e-3 * np.exp(-t / 20e-9) - 2e-3 * np.exp(-t / 150e-9)
    assert damping.ringdown_damping(t, v, 23e-9) == damping.ZETA_NONE


def test_ringdown_decks_end_each_step_at_its_load():
    imax = 2e-3
    steps = damping.ring_steps(imax)
    assert [tag for tag, _, _ in steps] == [t for t, _ in damping.LOADS]
    for (tag, i0, di), (_, frac) in zip(steps, damping.LOADS):
        assert i0 + di == pytest.approx(frac * imax) and abs(di) == pytest.approx(damping.RING_STEP_FRAC * imax)
        assert 0 <= min(i0, i0 + di) and max(i0, i0 + di) <= imax
    text = damping.ring_lines(steps)
    di = damping.RING_STEP_FRAC * imax
    assert f"alter ibase dc={imax + di:.9g}" not in text and f"alter ibase dc={imax - di:.9g}" in text
    assert text.count("tran ") == 3 and text.rstrip().endswith(".endc")


# --------------------------------------------------------------------------------------------
# the cross-check of the two
# --------------------------------------------------------------------------------------------

def figs(prim, sec, tag="noload", corner="c", view="schematic"):
    return [dict(name=f"damping_{tag}", value=prim, corner=corner, view=view),
            dict(name=f"damping_{tag}_tran", value=sec, corner=corner, view=view)]


def test_damping_crosscheck():
    tol = {s: t for s, _, t, _ in CROSSCHECKS}["damping_noload_tran"]
    assert 0.1 <= tol < 0.5          # a factor of 2 is 50 % or 100 % off
    # pairs that agree (dll-2mA, December 2026: typical no load, typical Imax, ss -40 C no load; a
    # weak resonance): a factor of 2 or a swapped sign on either reading is caught
    for a, b in ((0.329, 0.323), (0.467, 0.478), (0.474, 0.41), (0.55, 0.52)):
        assert crosscheck(figs(a, b)) == []
        for pa, pb in ((2 * a, b), (a / 2, b), (a, 2 * b), (a, b / 2), (-a, b), (a, -b)):
            assert crosscheck(figs(pa, pb)), (pa, pb)
    # a resonance one reading sees and the other does not is a disagreement
    assert crosscheck(figs(damping.ZETA_NONE, 0.55)) and crosscheck(figs(0.45, damping.ZETA_NONE))
    # well damped on both sides (above ZETA_GATE): the methods' significance thresholds may see
    # different pairs there (0.88 / 0.66 measured), and no such reading is near the 0.5 limit
    assert crosscheck(figs(0.88, 0.66)) == [] and crosscheck(figs(0.59, 0.9))
    # nothing resonates: both readings give no pair to compare, and are not compared
    assert crosscheck(figs(damping.ZETA_NONE, damping.ZETA_NONE)) == []
    assert crosscheck(figs(0.85, 1.0)) == [] and ZETA_GATE <= 0.85
    # the gate stays above the limit with room: a miss hidden by a factor of 2 is caught
    assert 0.5 < ZETA_GATE <= 0.7
    # but no reading gives more than ZETA_NONE
    assert crosscheck(figs(2.0, 2.0))


def test_zout_bench_drives_only_its_own_ac_source_and_puts_it_back(tmp_path):
    """In the shared DC/AC circuit Izout (AC current into VOUT) is 0 A and AC 0; the zout bench sets
    AC 1 for its three .ac runs (one per load) and puts AC 0 and the load 0 back; no other bench
    touches it, and the zout bench touches no other AC source."""
    from gapass.design import default_size, load_spec
    from gapass.kit import find_kit
    from gapass.ldo import Ldo
    spec, size = load_spec(), default_size()
    ldo = Ldo(size)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    c = {k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"}
    imax = spec["sizes"][size]["imax"]
    decks = {d.bench: d for d in bench.plan(net, ldo.name, "typical", c, imax, "schematic", tmp_path)}
    text = bench.write_deck(decks["zout"], find_kit()).read_text()
    assert "\nIzout 0 vout DC 0 AC 0\n" in text
    ctl = text[text.index(".control"):]
    lines = [l for l in ctl.splitlines() if l and not l.startswith("*")]
    on, off = lines.index("alter izout acmag=1"), lines.index("alter izout acmag=0")
    acs = [k for k, l in enumerate(lines) if l.startswith("ac ")]
    assert len(acs) == 3 and on < acs[0] and acs[-1] < off
    assert [l for l in lines if l.startswith("alter iload")] == [f"alter iload dc={f * imax}" for _, f in damping.LOADS] + ["alter iload dc=0"]
    assert not any("acmag" in l and "izout" not in l for l in lines)
    for name, dk in decks.items():
        if name != "zout" and dk.variant == "dcac":
            dk.ctx.setdefault("branch_chunks", ["i(vbr1)"])
            assert "izout" not in bench.dcac_control(dk, "").lower(), name


def test_a_near_critical_pair_with_cancelling_residues_does_not_hide_a_ringing_one():
    """tests/cases/zout_ext_ff125_noload_mc58.txt: Zout of the extracted dll-2mA at ff, res_wcs,
    cap_bcs, 125 C, 1.32 V, no load, Monte Carlo run 58 (seed 1058), written by the zout bench. Its
    fit holds the 6.5 MHz regulation pair (zeta 0.544) beside an ~86 MHz pair at zeta ~1 whose
    cancelling residues swing 23x max |Zout|: measured against the largest mode's swing the 6.5 MHz
    pair fell under MODE_MIN and the run read 1.0 (its neighbours 0.51-0.58); against max |Zout| it
    counts."""
    from gapass.measure import _complex_cols
    f, (z,) = _complex_cols(CASES / "zout_ext_ff125_noload_mc58.txt", 1)
    modes = damping.zout_modes(f, z)
    assert damping.least_zeta(modes, fmax=float(f[-1])) > 0.99    # the old scale: only the ~86 MHz pair counted
    assert abs(damping.zout_damping(f, z) - 0.544) < 0.01
    fn = [fn for fn, zeta in damping.peak_dampings(f, z) if abs(zeta - 0.544) < 0.01]
    assert fn and 5e6 < fn[0] < 8e6


@pytest.mark.parametrize("frac, counted", [(1.01, True), (0.99, False)])
def test_a_pair_counts_from_mode_min_of_the_scale(frac, counted):
    """significant_pairs: a pair with a swing just above / just below MODE_MIN of the given scale
    (the Zout reading passes max |Zout|), whatever the other modes' swings."""
    ringing = complex(-0.4 * 2e7, 2e7 * math.sqrt(1 - 0.16))
    modes = [(ringing, frac * damping.MODE_MIN * 2.0), (complex(-1e8, 0.0), 50.0)]    # a real mode
    assert (ringing in damping.significant_pairs(modes, scale=2.0)) is counted
    assert abs(damping.least_zeta(modes, scale=2.0) - (0.4 if counted else damping.ZETA_NONE)) < 1e-9
