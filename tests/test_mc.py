"""Monte Carlo runs are reproducible run by run: run k gives the same figures whatever chunk of
runs its process holds (setseed seed_base + k, then reset), two invocations agree, and different
runs draw different mismatch. The libraries are the kit's local-mismatch sections."""
from gapass import mc
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo
from gapass.runner import run_jobs, unit_decks, unit_steps

SPEC = load_spec()
SIZE = default_size()


def run(tmp_path, chunk, runs=3):
    ldo = Ldo(SIZE)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    typ = {k: v for k, v in SPEC["ci_corners"]["typical"].items() if k != "why"}
    old = mc.CHUNK
    mc.CHUNK = chunk
    try:
        jobs, ss = mc.plan_mc(net, ldo.name, [("typical", typ, ["iq"])], SPEC["sizes"][SIZE]["imax"],
                              "schematic", tmp_path / f"run{chunk}", runs, SPEC)
    finally:
        mc.CHUNK = old
    assert len(jobs) == -(-runs // chunk)
    text = jobs[0].folder
    figs, errors = run_jobs(jobs, 2, label="mc test")
    assert not errors
    deck = (text / "deck.sp").read_text()
    return {(f["name"], f["run"]): f["value"] for f in figs}, deck


def test_runs_are_reproducible_whatever_the_chunk(tmp_path):
    a, deck = run(tmp_path, 3)
    b, _ = run(tmp_path, 1)
    assert a.keys() == b.keys() and len(a) >= 3
    for k in a:
        assert abs(a[k] - b[k]) <= 1e-9 * abs(a[k]), k
    iq = [a[("iq", k)] for k in range(3)]
    assert len(set(iq)) == 3, "the runs drew the same mismatch"
    base = SPEC["monte_carlo"]["seed_base"]
    for k in range(3):
        assert f"setseed {base + k}\nreset" in deck
    for lib in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch"):
        assert lib in deck


def test_every_binding_rows_primary_bench_runs_under_monte_carlo():
    """mc runs bench.PRIMARY (or, at a row's worst corner, that row's benches): every figure of every
    binding row comes from them, the rows of our own too (gain margin: the loop benches; damping:
    the Zout bench, its control lines in each run)."""
    from gapass import bench
    made = {f for b in bench.PRIMARY for f in bench._DECK_FIGS[b]}
    for row in SPEC["rows"]:
        if row["binding"]:
            assert set(row["figures"]) <= made, row["name"]
            assert set(row["figures"]) <= {f for b in bench.benches_for([row]) for f in bench._DECK_FIGS[b]}
    rows = {r["name"]: r for r in SPEC["rows"]}
    assert bench.benches_for([rows["damping"]]) == ["zout"]
    assert bench.benches_for([rows["gm_noload"], rows["gm_imax"]]) == ["loop_noload", "loop_imax"]
    typ = {k: v for k, v in SPEC["ci_corners"]["typical"].items() if k != "why"}
    jobs, _ = mc.plan_mc("unused.sp", "blk", [("typical", typ, ["damping"])], SPEC["sizes"][SIZE]["imax"],
                         "schematic", "unused", 2, SPEC)
    steps = "\n".join(unit_steps(jobs[0].spec, unit_decks(*jobs[0])))
    assert steps.count("alter izout acmag=1") == 2 and steps.count("alter izout acmag=0") == 2
