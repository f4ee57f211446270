"""The AC grids are fine enough: the AC benches at typical on grids of twice the points (every grid of
bench.GRIDS doubled) move no figure beyond its cross-check tolerance (measure.CROSSCHECKS, the
tolerance of the pair the figure belongs to). Runs the schematic of the default size; the extracted
view and the other CI corners were measured when the grids were chosen (gapass.loopgain's note).
On 2026-12-17 the largest move here was 0.075 of its tolerance (damping_mid, the fit of Zout)."""
import math

from gapass import bench
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo
from gapass.measure import CROSSCHECKS
from gapass.runner import plan_jobs, run_jobs

SPEC = load_spec()
SIZE = default_size()
AC_BENCHES = ["psrr_ac", "psrr_oct", "loop_noload", "loop_imax", "tian", "zout"]


def tolerance_of():
    """{figure: (tolerance, how)}: each figure of a cross-check pair, either side, gets the pair's."""
    out = {}
    for sec, prim, tol, how in CROSSCHECKS:
        out[sec] = out[prim] = (tol, how)
    return out


def move(a, b, tol, how):
    """|a - b| in units of the tolerance (relative for "rel" and "zeta", as crosscheck reads them)."""
    d = abs(a - b)
    return (d / abs(b) if how in ("rel", "zeta") else d) / tol


def figures(tmp_path, name, monkeypatch, scale):
    for k in list(bench.GRIDS):
        monkeypatch.setitem(bench.GRIDS, k, bench.GRIDS[k] * scale)
    ldo = Ldo(SIZE)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    ss = bench.spec_settings(SPEC)
    typ = {k: v for k, v in SPEC["ci_corners"]["typical"].items() if k != "why"}
    js = plan_jobs(net, ldo.name, [("typical", typ)], SPEC["sizes"][SIZE]["imax"], "schematic",
                   tmp_path / name, ss, batched=True, benches=AC_BENCHES)
    figs, errors = run_jobs(js, 1, label=f"grids {name}")
    assert not errors, errors
    deck = (js[0].folder / "deck.sp").read_text()
    return {f["name"]: f["value"] for f in figs}, deck


def test_twice_the_points_move_no_figure_beyond_its_crosscheck_tolerance(tmp_path, monkeypatch):
    base, deck1 = figures(tmp_path, "x1", monkeypatch, 1)
    fine, deck2 = figures(tmp_path, "x2", monkeypatch, 2)
    g = bench.GRIDS                                   # doubled now (monkeypatch undoes it afterwards)
    assert f"ac dec {g['loop']} " in deck2 and f"ac dec {g['loop'] // 2} " in deck1
    assert f"ac dec {g['tian']} " in deck2 and f"ac oct {g['psrr_oct']} " in deck2
    assert f"ac dec {g['zout']} " in deck2 and f"ac dec {g['psrr']} " in deck2
    tol = tolerance_of()
    assert base.keys() == fine.keys()
    assert set(base) == {f for b in AC_BENCHES for f in bench._DECK_FIGS[b]}
    moves = {}
    for n in base:
        assert n in tol, f"{n} has no cross-check tolerance"
        assert base[n] is not None and fine[n] is not None and math.isfinite(base[n]), n
        moves[n] = move(base[n], fine[n], *tol[n])
    bad = {n: (base[n], fine[n], round(m, 3)) for n, m in moves.items() if not m <= 1.0}
    assert not bad, bad
    print("largest move, in tolerances:", max(moves.items(), key=lambda x: x[1]))
