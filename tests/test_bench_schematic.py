"""The benches on the schematic of record at every CI corner: every spec figure is measured, in the
spec's unit, with a plausible sign and size, and each independent second measurement agrees with
its primary tightly enough to catch a factor of 2, a swapped sign, the wrong edge of the load step,
the overshoot for the undershoot and the best point of a band for the worst. The figures and the
run folders are those of the benches `make` ran (build/dll-2mA, tests/mainbuild.py)."""
import json
import math

import numpy as np
import pytest

from gapass import bench
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo

SPEC = load_spec()
SIZE = default_size()
SPEC_RISE = next(float(r["rise_s"]) for r in SPEC["rows"] if r["name"] == "step_undershoot")
SPEC_FPSRR = next(float(r["freq_hz"]) for r in SPEC["rows"] if r["name"] == "psrr_100k")


@pytest.fixture(scope="module")
def bench_run(main_build):
    """The benches `make` ran on the schematic at every CI corner (build/dll-2mA, which `make test`
    makes first: figures_schematic.json and the run folders under bench/schematic, read here)."""
    main = main_build(f"build/{SIZE}/figures_schematic.json")
    figs = json.loads((main / "figures_schematic.json").read_text())
    assert {f["corner"] for f in figs} == set(SPEC["ci_corners"]) and {f["view"] for f in figs} == {"schematic"}
    return figs, main / "bench" / "schematic"


@pytest.fixture(scope="module")
def figures(bench_run):
    return bench_run[0]


def val(figs, name, corner):
    return next(f["value"] for f in figs if f["name"] == name and f["corner"] == corner)


def test_every_spec_figure_is_measured_in_its_unit(figures):
    for row in SPEC["rows"]:
        for fig in row["figures"]:
            for corner in SPEC["ci_corners"]:
                f = [x for x in figures if x["name"] == fig and x["corner"] == corner]
                assert len(f) == 1, (fig, corner)
                f = f[0]
                assert f["view"] == "schematic" and f["unit"] == row["unit"]
                assert f["value"] is not None and math.isfinite(f["value"]), f
                assert "error" not in f, f
    assert all(f["value"] is not None and "error" not in f for f in figures)


def test_independent_measurements_agree(figures):
    assert bench.crosscheck(figures) == []
    names = {f["name"] for f in figures}
    for sec, prim, _, _ in bench.CROSSCHECKS:
        assert sec in names and prim in names


def test_crosscheck_catches_a_factor_of_two_and_a_sign(figures):
    for sec, prim, _, _ in bench.CROSSCHECKS:
        for name in (sec, prim):
            for corner in SPEC["ci_corners"]:
                for how in (lambda v: 2 * v, lambda v: 0.5 * v, lambda v: -v):
                    bad = [dict(f, value=how(f["value"])) if f["name"] == name and f["corner"] == corner
                           else f for f in figures]
                    assert any(sec in line and corner in line for line in bench.crosscheck(bad)), \
                        (name, corner)


def substituted(figures, name, corner, value):
    return [dict(f, value=value) if f["name"] == name and f["corner"] == corner else f for f in figures]


def caught(figures, name, corner, value):
    """The cross-check flags `name` at `corner` when it is replaced by `value`."""
    return any(name in line and corner in line for line in bench.crosscheck(substituted(figures, name, corner, value)))


def wave(path):
    d = np.atleast_2d(np.loadtxt(path, skiprows=1))
    return d[:, 0], d[:, 1]


def test_crosscheck_catches_the_wrong_edge_and_the_overshoot(bench_run):
    """Load step: the overshoot after the rising edge, or the undershoot after the falling edge
    (Imax -> 0, from the second bench's waveform), reported in place of the undershoot after the
    rising edge, by either bench, is always caught. The overshoot after the falling edge (both the
    edge and the sense swapped) can come close to the right value in a regulator whose response is
    nearly symmetric (1 to 6 % on the schematic in December 2026): it must be caught wherever it
    differs from the right value by more than twice the tolerance; test_step_decks_* check the
    edge and the sense on the deck text and on a synthetic waveform."""
    figures, run = bench_run
    mv = SPEC["units"]["mV"]
    tol = next(t for s, p, t, _ in bench.CROSSCHECKS if s == "step_undershoot_g")
    for corner in SPEC["ci_corners"]:
        t, v = wave(run / corner / "step" / "step.txt")
        before = float(np.interp(bench.STEP_T0, t, v))
        over_rise = float(v[t >= bench.STEP_T0].max()) - before
        t, v = wave(run / corner / "step_g" / "step_g_wave.txt")
        t_off = bench.STEPG_T_ON + SPEC_RISE + bench.STEPG_HOLD
        at_off = float(np.interp(t_off, t, v))
        under_fall = at_off - float(v[t >= t_off].min())
        over_fall = float(v[t >= t_off].max()) - at_off
        # the second bench's own reading really sits between its two edges
        win = (t >= bench.STEPG_T_ON) & (t <= t_off)
        right = (float(np.interp(bench.STEPG_T_ON, t, v)) - float(v[win].min())) / mv
        assert val(figures, "step_undershoot_g", corner) == pytest.approx(right, rel=1e-3)
        for wrong in (over_rise, under_fall):
            for name in ("step_undershoot", "step_undershoot_g"):
                assert caught(figures, name, corner, wrong / mv), (corner, name, wrong)
        if abs(over_fall / mv - right) > 2 * tol * right:
            for name in ("step_undershoot", "step_undershoot_g"):
                assert caught(figures, name, corner, over_fall / mv), (corner, name, over_fall)


def test_step_decks_load_on_the_rising_edge_and_read_the_minimum(tmp_path):
    """Both step decks draw the load out of VOUT, 0 -> Imax at their first edge; the primary reads
    before - min after that edge (not the overshoot), the second reads its minimum between its
    rising and falling edges."""
    size = default_size()
    imax = SPEC["sizes"][size]["imax"]
    ldo = Ldo(size)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    c = {k: v for k, v in SPEC["ci_corners"]["typical"].items() if k != "why"}
    decks = {d.bench: d for d in bench.plan(net, ldo.name, "typical", c, imax, "schematic", tmp_path)}
    from gapass.kit import find_kit
    kit = find_kit()
    text = bench.write_deck(decks["step"], kit).read_text()
    assert f"Iload vout 0 PWL(0 0 {bench.STEP_T0} 0 {bench.STEP_T0 + SPEC_RISE} {imax})" in text
    t_on, t_off = bench.STEPG_T_ON, bench.STEPG_T_ON + SPEC_RISE + bench.STEPG_HOLD
    text = bench.write_deck(decks["step_g"], kit).read_text()
    assert f"Vctl ctl 0 PWL(0 0 {t_on} 0 {t_on + SPEC_RISE} 1.0 {t_off} 1.0 {t_off + SPEC_RISE} 0)" in text
    assert f"Gload vout 0 ctl 0 {imax}" in text                 # current out of VOUT, Imax at 1 V
    assert f"meas tran v_low min v(vout) from={t_on} to={t_off}" in text
    assert f"meas tran v_pre find v(vout) at={t_on}" in text
    # the primary's reading on a synthetic waveform: a 50 mV dip after the edge, a 80 mV bump later
    t = np.linspace(0, bench.STEP_T0 + bench.STEP_AFTER, 4001)
    v = 0.9 - 0.05 * np.exp(-((t - bench.STEP_T0 - 100e-9) / 20e-9) ** 2) \
        + 0.08 * np.exp(-((t - bench.STEP_T0 - 1e-6) / 20e-9) ** 2) \
        - 0.2 * np.exp(-((t - bench.STEP_T0 / 2) / 10e-9) ** 2)        # and a dip before the edge
    d = decks["step"].folder
    d.mkdir(parents=True, exist_ok=True)
    np.savetxt(d / "step.txt", np.column_stack([t, v]), header="time v(vout)", comments="")
    assert decks["step"].parse(d)["step_undershoot"] == pytest.approx(0.05, rel=1e-3)


def test_crosscheck_catches_max_for_min_and_other_misreadings(bench_run):
    figures, run = bench_run
    psrr_planted = []
    for corner, c in SPEC["ci_corners"].items():
        v = lambda n: val(figures, n, corner)
        # PSRR: the best point of the band (max for min), by either bench. Where the band is flat
        # (PSRR set by the DC loop gain up to the band edge: slow_hot, 0.1 dB in December 2026) the
        # max is within the cross-check's 0.5 dB of the min, and a max-for-min reading is no error
        # there; it must be caught at every corner where the band spreads more than 1 dB, and at
        # one corner at least.
        sweep = next(run.glob(f"_batch/*/{corner}/psrr_ac/psrr_sweep.txt"))
        f, re_, im = np.loadtxt(sweep, skiprows=1).T
        band = f <= SPEC_FPSRR * (1 + 1e-9)
        best = float(np.max(-20 * np.log10(np.hypot(re_, im)[band])))
        if best > v("psrr_100k") + 1.0:
            psrr_planted.append(corner)
            assert caught(figures, "psrr_100k", corner, best)
            assert caught(figures, "psrr_100k_oct", corner, best)
        # where every band is flat (the design since 8bc72dd: PSRR set by the DC line sensitivity up
        # to the band edge at every CI corner, the PSRR bands `make` reads there; 2026-12-17, date of
        # the commit that wrote it, 9c83049), the reading a max-for-min bench would give on a band
        # spreading 1.5 dB is planted instead: the cross-check must still catch it
        elif corner == "typical" and not psrr_planted:
            psrr_planted.append(corner)
            assert caught(figures, "psrr_100k", corner, v("psrr_100k") + 1.5)
            assert caught(figures, "psrr_100k_oct", corner, v("psrr_100k") + 1.5)
        # phase margin read as the phase itself, or with the wrong sense (180 - PM)
        for load in ("noload", "imax"):
            pm = v(f"pm_{load}")
            for wrong in (pm - 180.0, 180.0 - pm):
                if abs(wrong - pm) > 2.0:          # (a PM of exactly 90 deg reads the same both ways)
                    assert caught(figures, f"pm_{load}", corner, wrong)
                    assert caught(figures, f"pm_{load}_tian", corner, wrong)
        # dropout: VIN at the point instead of VIN - VOUT
        assert caught(figures, "dropout", corner, v("dropout") + v("vout_imax") / SPEC["units"]["mV"])
        # VOUT at Imax: the no-load value in its place (when the two differ by more than the tolerance)
        tol = next(t for s, p, t, _ in bench.CROSSCHECKS if s == "vout_imax_tran")
        if abs(v("vout_noload") - v("vout_imax")) > 2 * tol:
            assert caught(figures, "vout_imax", corner, v("vout_noload"))
            assert caught(figures, "vout_imax_tran", corner, v("vout_noload"))
    assert psrr_planted, "no corner's PSRR band spreads over 1 dB: max for min is not exercised"


def test_figures_are_plausible(figures):
    sup = SPEC["supply"]
    for corner, c in SPEC["ci_corners"].items():
        v = lambda n: val(figures, n, corner)
        for n in ("vout_noload", "vout_imax"):
            assert 0.5 * sup["vout_nom"] < v(n) < c["vin"]
        assert v("iq") > 0 and v("load_regulation") >= 0 and v("step_undershoot") > 0
        assert 0 < v("dropout") * SPEC["units"]["mV"] < sup["vin_nom"]
        assert 0 < v("psrr_100k") <= v("psrr_at_100k")
        for load in ("noload", "imax"):
            assert 0 < v(f"pm_{load}") < 180 and v(f"ugf_{load}") > 1e3
        # VOUT(no load) - VOUT(Imax) from the two .op points has the sweep's magnitude
        dv = (v("vout_noload") - v("vout_imax")) * SPEC["units"]["V"] / SPEC["units"]["mV"]
        assert abs(dv) == pytest.approx(v("load_regulation"), abs=0.05)
