"""Gates that give no figure of their own still fail just past their limit: the start-up settling
gate of the benches, the DRC runner's completeness gate, and each cross-check's tolerance."""
import numpy as np
import pytest

from gapass import bench, signoff
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo
from gapass.measure import CROSSCHECKS, crosscheck

spec = load_spec()


def startup_deck(tmp_path):
    size = default_size()
    ldo = Ldo(size)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    corner = {k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"}
    decks = bench.plan(net, ldo.name, "typical", corner, spec["sizes"][size]["imax"], "schematic", tmp_path)
    return next(d for d in decks if d.bench == "startup")


@pytest.mark.parametrize("drift,settled", [(0.9, True), (1.1, False)])
def test_startup_settling_gate(tmp_path, drift, settled):
    """VOUT moving just under / just over the tolerance over the last window."""
    dk = startup_deck(tmp_path)
    t = np.linspace(0, 5e-6, 501)
    w0 = t[-1] - bench.STARTUP_SETTLE_WINDOW
    v = 0.9 + np.clip((t - w0) / bench.STARTUP_SETTLE_WINDOW, 0, 1) * drift * bench.STARTUP_SETTLE_TOL
    np.savetxt(tmp_path / "startup.txt", np.column_stack([t, v]), header="time v(vout)", comments="")
    if settled:
        assert dk.parse(tmp_path)["vout_noload_tran"] == pytest.approx(v[-1])
    else:
        with pytest.raises(bench.BenchError, match="not settled"):
            dk.parse(tmp_path)


def write_run(folder, decks_completed):
    (folder / "x_full.lyrdb").write_text("<report-database/>")
    for deck in signoff.DRC_DECKS:
        end = "completed in 12 s\n" if deck in decks_completed else "Running ...\n"
        (folder / f"x_{deck}.log").write_text(end)


def test_drc_run_without_verdict_is_caught(tmp_path):
    assert signoff._drc_incomplete(tmp_path, 0) is not None                 # no report at all
    write_run(tmp_path, signoff.DRC_DECKS)
    assert signoff._drc_incomplete(tmp_path, 0) is None                     # both decks finished
    for missing in signoff.DRC_DECKS:                                       # one deck died half-way
        write_run(tmp_path, [d for d in signoff.DRC_DECKS if d != missing])
        assert missing in signoff._drc_incomplete(tmp_path, -11)


def fake_runs(monkeypatch, complete_on):
    """signoff._run replaced: attempt k (1-based) writes a finished run only when k is in complete_on.
    Returns the list of commands it was given."""
    seen = []

    def run(cmd, outdir, log_name, inputs, watchdog=None):
        seen.append(cmd)
        outdir.mkdir(parents=True, exist_ok=True)
        for f in outdir.glob("*"):
            f.unlink()
        write_run(outdir, signoff.DRC_DECKS if len(seen) in complete_on else ["main"])
        return (0 if len(seen) in complete_on else 1), 1.0
    monkeypatch.setattr(signoff, "_run", run)
    monkeypatch.setattr(signoff, "find_kit", lambda: type("K", (), {"drc_runner": "run_drc.py"})())
    return seen


def test_drc_retry_runs_with_one_thread(tmp_path, monkeypatch):
    """A run whose extra-rules deck died is run again with one KLayout thread and then counts."""
    seen = fake_runs(monkeypatch, complete_on={2})
    r = signoff.drc(tmp_path / "x.gds", tmp_path / "drc", threads=3)
    assert r["violations"] == 0 and len(seen) == 2
    assert "--density_thr=3" in seen[0] and "--density_thr=1" in seen[1]


def test_drc_without_verdict_in_every_attempt_fails(tmp_path, monkeypatch):
    seen = fake_runs(monkeypatch, complete_on=set())
    with pytest.raises(RuntimeError, match="sg13g2_maximal did not complete"):
        signoff.drc(tmp_path / "x.gds", tmp_path / "drc")
    assert len(seen) == signoff.DRC_ATTEMPTS


@pytest.mark.parametrize("sec, prim, tol, how", CROSSCHECKS)
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_each_crosscheck_tolerance_just_inside_and_just_past(sec, prim, tol, how, side):
    """Every independent measurement against its primary at 0.9x and 1.1x its tolerance, on each
    side (a damping pair read below ZETA_GATE, where it is compared)."""
    p = 0.3 if how == "zeta" else 1.0
    step = tol * (abs(p) if how in ("rel", "zeta") else 1.0)

    def figs(k):
        return [dict(name=prim, corner="c", view="schematic", value=p),
                dict(name=sec, corner="c", view="schematic", value=p + side * k * step)]
    assert crosscheck(figs(0.9)) == []
    assert any(sec in line for line in crosscheck(figs(1.1)))
