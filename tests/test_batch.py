"""Batched and per-deck runs of the DC/AC benches give the same figures (within gapass.perf's
tolerance), and perf's corner choice is 20 corners of spec.yaml's table. Nothing is timed here."""
from gapass import perf
from gapass.bench import DCAC, spec_settings
from gapass.corners import all_corners
from gapass.design import corner_id, load_spec
from gapass.ldo import Ldo
from gapass.runner import Unit, plan_jobs, run_jobs

SIZE = "dll-2mA"
SPEC = load_spec()


def test_perf_corners_are_twenty_of_the_table():
    table = all_corners(SPEC)
    chosen = perf.perf_corners(SPEC)
    assert len(chosen) == 20 == perf.N_CORNERS
    assert len({n for n, _ in chosen}) == 20
    assert chosen == table[:20]                      # the docstring's choice: the first 20
    assert all(c in table for c in chosen)


def test_batched_and_per_deck_agree(tmp_path):
    ldo = Ldo(SIZE)
    net = tmp_path / f"{ldo.name}.sp"
    net.write_text(ldo.spice())
    # same libraries, different temperature and VIN
    corners = [dict(mos="mos_tt", res="res_typ", cap="cap_typ", temp_c=27, vin=1.2),
               dict(mos="mos_tt", res="res_typ", cap="cap_typ", temp_c=125, vin=1.32)]
    corners = [(corner_id(c), c) for c in corners]
    table = dict(all_corners(SPEC))
    assert all(n in table for n, _ in corners)
    ss = spec_settings(SPEC)
    imax = SPEC["sizes"][SIZE]["imax"]
    figs = {}
    for way in perf.WAYS:
        js = plan_jobs(net, ldo.name, corners, imax, "schematic", tmp_path / way, ss,
                       batched=way == "batched", benches=list(DCAC))
        if way == "batched":
            # one batch per library set and temperature; joined here into one process that moves
            # temperature (option temp) and VIN (alter) between its corners
            assert len(js) == 2 and all(j.spec["kind"] == "batch" for j in js)
            js = [Unit(dict(js[0].spec, corners=js[0].spec["corners"] + js[1].spec["corners"]),
                       js[0].folder.with_name("joined"))]
        else:
            assert len(js) == len(corners) * len(DCAC) and all(j.spec["kind"] == "deck" for j in js)
        f, errors = run_jobs(js, 2, label=f"test {way}")
        assert not errors, errors
        assert f and all(x["value"] is not None for x in f), [x for x in f if x["value"] is None]
        figs[way] = f
    assert len(figs["batched"]) == len(figs["per-deck"])
    worst = perf.compare(figs["batched"], figs["per-deck"])
    assert {n for n in worst} == {x["name"] for x in figs["batched"]}
    bad = {n: w for n, w in worst.items() if not w[0] <= perf.tol_of(n)}
    assert not bad, bad


def test_batched_per_deck_tolerance_just_past_its_limit():
    """The agreement gate of the two ways, each side of its limit: a fitted damping figure within
    REL_TOL_FIT passes and just past it fails; any other figure the same at REL_TOL."""
    def worst(name, unit, a, b):
        fig = lambda v: [dict(name=name, unit=unit, value=v, corner="typical", view="schematic")]
        return perf.compare(fig(a), fig(b))[name][0]
    for name, unit, v, tol in (("damping_mid", "1", 0.73, perf.REL_TOL_FIT), ("iq", "uA", 30.0, perf.REL_TOL)):
        assert perf.tol_of(name) == tol
        # the difference is relative to the larger value: b = v / (1 - k tol) is k tol away
        assert worst(name, unit, v, v / (1 - 0.99 * tol)) <= perf.tol_of(name)
        assert worst(name, unit, v, v / (1 - 1.01 * tol)) > perf.tol_of(name)
