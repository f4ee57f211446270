"""The profile behind `make perf` and the unit of work of every sweep.

Stamps (gapass.stamps): only the profile's own decks carry them, they wrap every analysis and
nothing else, a profiled run gives the figures of a normal one, and a profile that cannot read
its stamps fails with one line. Units (gapass.runner.run_unit): a unit's spec is plain data, and
the spec read back from JSON or a pickle writes the same deck into its folder and nowhere else."""
import json
import pickle

import pytest

from gapass import mc, perf, runner, stamps
from gapass.bench import spec_settings
from gapass.design import default_size, load_spec
from gapass.ldo import Ldo

SPEC = load_spec()
SIZE = default_size()
SS = spec_settings(SPEC)
IMAX = SPEC["sizes"][SIZE]["imax"]
TYP = {k: v for k, v in SPEC["ci_corners"]["typical"].items() if k != "why"}

DECK = """* deck
V1 a 0 DC 1
.control
set wr_vecnames
op
wrdata x.txt v(a)
dc v1 1.32 1.08 -0.01
  ac dec 20 1 1e10
repeat 2
  op
end
setseed 3
reset
tran 1n 1u
.endc
.end
"""


def test_instrument_wraps_every_analysis_and_changes_nothing_else():
    out = stamps.instrument(DECK, "/x/stamp.sh")
    added = [ln for ln in out.split("\n") if ln not in DECK.split("\n")]
    assert all(ln.strip().startswith(("shell /x/stamp.sh ", "rusage time actime trantime >> stamps.txt",
                                      "dc v1 1.32 1.32 -0.01")) for ln in added), added
    # taking the added lines out gives the deck back
    assert [ln for ln in out.split("\n") if ln not in added] == DECK.split("\n")
    stamped = [ln.split()[-1] for ln in out.split("\n") if ln.strip().startswith("shell")]
    assert stamped == ["start", "b.1.op", "e.1", "b.2.dcop", "e.2", "b.3.dc", "e.3", "b.4.ac", "e.4",
                       "b.5.op", "e.5", "b.6.reset", "e.6", "b.7.tran", "e.7", "end"]
    lines = out.split("\n")
    assert lines[lines.index("dc v1 1.32 1.08 -0.01") - 2] == "shell /x/stamp.sh b.3.dc"
    assert "  shell /x/stamp.sh b.4.ac" in lines            # indented as the line it wraps
    with pytest.raises(stamps.StampError):
        stamps.instrument("* no control\nV1 a 0 1\n.end\n", "/x/stamp.sh")


def _stats(time, ac=0.0, tran=0.0):
    return (f"Total analysis time (seconds) = {time}\n\nAC analysis time = {ac}\n\n"
            f"Transient analysis time = {tran}\n")


def _block(n, kind, cpu0, cpu1, before, after):
    return f"b.{n}.{kind} 1.0 {cpu0} 0\n" + _stats(*before) + _stats(*after) + f"e.{n} 2.0 {cpu1} 0\n"


def test_read_splits_the_cpu_by_what_ran(tmp_path):
    """Ticks at 100 a second: start at 50 (parse+load 0.5 s), an op of 0.2 s, a dc probe of 0.1 s
    and its sweep of 0.3 s, an ac of 1.0 s whose ngspice statistics put 40 % in its sweep, a
    reset of 0.1 s, a tran of 2.0 s with 10 % in its operating point, end at 500."""
    text = ("start 0.0 50 0\n"
            + _block(1, "op", 60, 80, (0,), (0.2,))
            + _block(2, "dcop", 90, 100, (0.2,), (0.3,))
            + _block(3, "dc", 100, 130, (0.3,), (0.6,))
            + _block(4, "ac", 140, 240, (0.6, 0.0), (1.6, 0.4))
            + _block(5, "reset", 250, 260, (0, 0), (0, 0))
            + _block(6, "tran", 270, 470, (0.0, 0.0, 0.0), (2.0, 0.0, 1.8))
            + "end 10.0 500 0\n")
    r = _read(text, tmp_path)
    expect = dict(parse_load=0.5 + 0.1, op=0.2 + 0.1 + 0.6 + 0.2, dc=0.2, ac=0.4, tran=1.8, noise=0.0,
                  probe=0.1, reset=0.1)
    for k, v in expect.items():
        assert r[k] == pytest.approx(v), k
    assert r["op_of"] == pytest.approx(dict(op=0.2, dc=0.1, ac=0.6, tran=0.2))
    # what lies between the stamped intervals: 500 - 50 ticks minus 20 + 10 + 30 + 100 + 10 + 200
    assert r["control"] == pytest.approx(0.8)
    assert r["analyses"] == 5 and r["wall"] == pytest.approx(10.0)


def _read(text, folder):
    (folder / stamps.STAMPS).write_text(text)
    return stamps.read(folder, clk_tck=100)


@pytest.mark.parametrize("text, says", [
    ("", "no `start` stamp"),
    ("start 0.0 50 0\n", "no `end` stamp"),
    ("start 0.0 50 0\nb.1.op 1.0 60 0\n" + _stats(0) + "end 9 90 0\n", "has no matching"),
    ("start 0.0 50 0\nb.1.op 1.0 60 0\n" + _stats(0) + _stats(1) + "e.2 2.0 70 0\nend 9 90 0\n", "has no matching"),
    ("start 0.0 fifty 0\nend 9 90 0\n", "unreadable stamp"),
    ("start 0.0 50 0\nTotal analysis time (seconds) = x\nend 9 90 0\n", "unreadable statistic"),
    ("start 0.0 50 0\n" + _block(1, "dc", 60, 80, (0,), (0.2,)) + "end 9 90 0\n", "without its one-point probe"),
])
def test_read_refuses_what_it_cannot_read(text, says, tmp_path):
    with pytest.raises(stamps.StampError, match=says):
        _read(text, tmp_path)


def test_read_refuses_a_run_without_stamps(tmp_path):
    with pytest.raises(stamps.StampError, match="was not written"):
        stamps.read(tmp_path)


def _units(net, name, work):
    ci = [("typical", TYP)]
    us = runner.plan_jobs(net, name, ci, IMAX, "schematic", work / "b", SS, batched=True)
    us += runner.plan_jobs(net, name, ci, IMAX, "schematic", work / "d", SS, batched=False, benches=["op", "step"])
    us += mc.plan_mc(net, name, [("typical", TYP, None)], IMAX, "schematic", work / "m", 3, SPEC)[0]
    return us


def test_a_unit_is_plain_data_and_its_spec_read_back_writes_the_same_deck(tmp_path, monkeypatch):
    """Every kind (batch, deck, Monte Carlo): the spec goes through JSON and a pickle, and run_unit
    on either writes byte for byte the deck of the original, only inside its folder (ngspice is
    not started here: a stand-in returns an empty log)."""
    monkeypatch.setattr(runner, "_ngspice", lambda folder, kit: (0, ""))
    ldo = Ldo(SIZE)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    units = _units(net, ldo.name, tmp_path / "a")
    assert {u.spec["kind"] for u in units} == {"batch", "deck", "mc"}
    for u in units:
        back = [json.loads(json.dumps(u.spec)), pickle.loads(pickle.dumps(u.spec))]
        texts = []
        for i, spec in enumerate([u.spec] + back):
            folder = tmp_path / f"w{i}" / u.folder.name
            before = set((tmp_path).rglob("*"))
            res = runner.run_unit(spec, folder)
            new = set((tmp_path).rglob("*")) - before
            assert all(folder == p or folder in p.parents or p in folder.parents for p in new), new
            json.dumps(res)                          # the result is plain data too
            texts.append((folder / "deck.sp").read_text())
        assert texts[1] == texts[0] and texts[2] == texts[0], u.spec["kind"]


def test_a_profiled_unit_gives_the_figures_of_a_normal_one(tmp_path):
    """One corner's op, line (a dc sweep) and psrr_ac (ac runs) in one batch, with and without
    stamps: the same figures to the last digit, and a profile with CPU in each kind that ran."""
    ldo = Ldo(SIZE)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())
    (u,) = runner.plan_jobs(net, ldo.name, [("typical", TYP)], IMAX, "schematic", tmp_path, SS,
                            benches=["op", "line", "psrr_ac"])
    plain = runner.run_unit(u.spec, tmp_path / "plain")
    prof = runner.run_unit(dict(u.spec, profile=True), tmp_path / "profiled")
    assert not plain["errors"] and not prof["errors"], (plain["errors"], prof["errors"])
    assert "profile" not in plain and "stamp" not in (tmp_path / "plain" / "deck.sp").read_text()
    assert [(f["name"], f["value"]) for f in prof["figures"]] == [(f["name"], f["value"]) for f in plain["figures"]]
    p = prof["profile"]
    # op: its no-load op and the load sweep (the Imax op is read at psrr_ac's .ac: bench.corner_controls);
    # line: 1 dc + 2 op; psrr_ac: 1 ac (its 100 kHz point is the sweep's last)
    assert p["analyses"] == 2 + 3 + 1
    for k in ("parse_load", "op", "ac", "probe"):
        assert p[k] > 0, k
    assert p["tran"] == 0 and p["noise"] == 0 and p["reset"] == 0


def test_perf_fails_in_one_line_when_it_cannot_read_the_stamps(tmp_path, monkeypatch, capsys):
    ldo = Ldo(SIZE)
    net = tmp_path / "blk.sp"
    net.write_text(ldo.spice())

    def one_unit(netlist, subckt, view, imax, workdir, spec, ss):
        (u,) = runner.plan_jobs(netlist, subckt, [("typical", TYP)], imax, view, workdir, ss, benches=["op"])
        return {"ci bench DC/AC": [runner.Unit(dict(u.spec, profile=True), u.folder)]}

    def unreadable(folder, clk_tck=None):
        raise stamps.StampError(f"{folder}/stamps.txt: planted")
    monkeypatch.setattr(perf, "profile_units", one_unit)
    monkeypatch.setattr(stamps, "read", unreadable)
    rc = perf.main(["--netlist", str(net), "--subckt", ldo.name, "--size", SIZE, "--jobs", "1",
                    "--workdir", str(tmp_path / "perf"), "--part", "profile"])
    err = capsys.readouterr().err
    failed = [ln for ln in err.splitlines() if "FAILED" in ln]
    assert rc == 1
    assert failed == [failed[0]] and failed[0].startswith("perf: FAILED: cannot read the profile stamps of 1 "
                                                           "process(es); first: ") and "planted" in failed[0]
