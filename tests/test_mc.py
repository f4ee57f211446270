"""Monte Carlo runs are reproducible run by run: run k gives the same figures whatever chunk of
runs its process holds (setseed seed_base + k, then reset), two invocations agree, and different
runs draw different mismatch. The libraries are the kit's local-mismatch sections."""
from gapass import mc
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo
from gapass.runner import run_jobs, unit_decks, unit_steps

SPEC = load_spec()
SIZE = default_size()


def run(tmp_path, workers, runs=3, rows=("iq",)):
    ldo = Ldo(SIZE)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    typ = {k: v for k, v in SPEC["ci_corners"]["typical"].items() if k != "why"}
    jobs, ss = mc.plan_mc(net, ldo.name, [("typical", typ, None if rows is None else list(rows))],
                          SPEC["sizes"][SIZE]["imax"], "schematic", tmp_path / f"run{workers}", runs, SPEC,
                          workers=workers)
    assert [j.spec["runs"] for j in jobs] == mc.chunks(runs, workers)
    assert len(jobs) == min(workers, runs)
    text = jobs[0].folder
    figs, errors = run_jobs(jobs, 2, label="mc test")
    assert not errors
    deck = (text / "deck.sp").read_text()
    return {(f["name"], f["run"]): f["value"] for f in figs}, deck


# Run k's figures in two chunkings: bit for bit the same so far (each run seeds and draws anew,
# and `reset` builds the circuit again); the bound leaves room for the last digit of a solver
# whose pivot order a process keeps from its first factorization.
SAME_RUN_REL = 1e-9


def test_chunks_are_contiguous_even_and_no_more_than_the_workers():
    assert mc.chunks(40, 3) == [list(range(0, 14)), list(range(14, 27)), list(range(27, 40))]
    assert mc.chunks(2, 8) == [[0], [1]]
    assert mc.chunks(5, 1) == [list(range(5))]
    for runs in range(1, 12):
        for w in range(1, 6):
            c = mc.chunks(runs, w)
            assert sum(c, []) == list(range(runs)) and len(c) == min(runs, w)
            assert max(map(len, c)) - min(map(len, c)) <= 1


def test_runs_are_reproducible_whatever_the_chunk(tmp_path):
    a, deck = run(tmp_path, 1)
    b, _ = run(tmp_path, 3)
    assert a.keys() == b.keys() and len(a) >= 3
    for k in a:
        assert abs(a[k] - b[k]) <= SAME_RUN_REL * abs(a[k]), k
    iq = [a[("iq", k)] for k in range(3)]
    assert len(set(iq)) == 3, "the runs drew the same mismatch"
    base = SPEC["monte_carlo"]["seed_base"]
    for k in range(3):
        assert f"setseed {base + k}\nreset" in deck
    for lib in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch"):
        assert lib in deck


def test_every_primary_figure_of_a_run_is_the_same_whatever_the_chunk(tmp_path):
    """All of bench.PRIMARY (the operating points read at the .ac's that solve them: bench.corner_controls),
    runs 0..2 in one process and in one process each: every figure of run k the same."""
    a, deck = run(tmp_path, 1, rows=None)
    b, _ = run(tmp_path, 3, rows=None)
    from gapass import bench
    assert {n for n, _ in a} == {f for x in bench.PRIMARY for f in bench._DECK_FIGS[x]}
    assert a.keys() == b.keys()
    for k in a:
        assert abs(a[k] - b[k]) <= SAME_RUN_REL * abs(a[k]), (k, a[k], b[k])
    assert "\nop\n" not in deck.split(".control", 1)[1], "an .op solved a state an .ac of the run solves"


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
