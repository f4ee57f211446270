"""Hand analysis (gapass.hand): on the design in design.yaml every ratio hand/simulated lies inside
its band, and a factor of 2 (or 1/2) planted in any one formula is reported by the check. The
ngspice side runs once (`python -m gapass.hand`, as `make hand` runs it, about 10 s on 2 cores); the
plants re-evaluate the formulas on its inputs."""
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gapass import hand

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = tmp_path_factory.mktemp("hand") / "hand.txt"
    env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    r = subprocess.run([sys.executable, "-m", "gapass.hand", "--out", str(out), "--jobs", "2"],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
    js = out.with_suffix(".json")
    assert js.exists(), f"gapass.hand wrote no JSON (exit {r.returncode}):\n{r.stderr[-3000:]}"
    return dict(out=out, json=js, data=json.loads(js.read_text()), proc=r)


@pytest.fixture(scope="module")
def inputs(run):
    return run["data"]["inputs"]


def test_every_ratio_inside_its_band(run, inputs):
    rows = hand.analyse(inputs)
    assert hand.misses(rows) == [], hand.render(rows)
    assert run["proc"].returncode == 0, run["proc"].stdout[-3000:] + run["proc"].stderr[-3000:]
    assert "ratios inside their bands" in run["out"].read_text()
    assert run["data"]["misses"] == []


def test_every_band_has_its_row_and_is_at_most_a_factor_2(inputs):
    """A band wider than 2x would let a planted factor of 2 pass for some ratio inside it; a band
    without its row, or a gated row without a simulated value, gates nothing."""
    rows = {r["key"]: r for r in hand.analyse(inputs)}
    for key, ((lo, hi), why) in hand.BANDS.items():
        assert key in rows, f"band {key} has no row"
        assert 0 < lo < 1 < hi <= 2 * lo, f"band {key}: {lo}..{hi}"
        assert rows[key]["sim"] is not None and why
    assert {k for k, r in rows.items() if r["band"]} == set(hand.BANDS)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("key", list(hand.BANDS))
def test_a_factor_of_2_in_one_formula_is_caught(inputs, key, factor):
    rows = hand.analyse(inputs, scale={key: factor})
    assert key in hand.misses(rows), hand.render(rows)


def test_the_bias_ripple_is_read_in_the_psrr_benchs_state(inputs):
    """The bias lines' ripple (an input of the PSRR model) comes from a deck with the loop closed:
    its own |vout/vin| is the PSRR bench's figure (with the pass gate held at AC ground instead,
    VOUT ripples above VIN and the start-up device, gate on VOUT, reverses nbias's ripple)."""
    v = complex(*inputs["ripple"]["imax"]["VOUT"])
    assert abs(-20 * math.log10(abs(v)) - inputs["bench"]["typical"]["psrr_at_100k"]) < 0.5
    assert abs(complex(*inputs["h_ff"]["imax"]["VOUT"])) > abs(v)     # the open loop rejects less


def test_the_command_fails_on_a_plant(run, tmp_path):
    """Through the command line, without ngspice: --inputs re-evaluates, --plant breaks one formula."""
    out = tmp_path / "planted.txt"
    r = subprocess.run([sys.executable, "-m", "gapass.hand", "--inputs", str(run["json"]), "--out", str(out),
                        "--plant", "iq_tail=2"], cwd=ROOT, capture_output=True, text=True, timeout=300,
                       env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    assert r.returncode == 1
    assert "outside: iq" in r.stdout and "PLANTED" in r.stdout


def test_an_unknown_formula_cannot_be_planted(inputs):
    with pytest.raises(ValueError, match="no formula"):
        hand.analyse(inputs, scale={"not_a_formula": 2.0})


def test_unknown_kit_is_nokit(tmp_path):
    env = dict(os.environ, GAPASS_KIT="nokit", OPENBLAS_NUM_THREADS="1")
    r = subprocess.run([sys.executable, "-m", "gapass.hand", "--out", str(tmp_path / "h.txt")], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode == 1 and "nokit" in r.stderr
