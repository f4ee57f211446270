"""The extraction keeps coupling capacitance: per net and per net pair the joined netlist carries
the capacitance-only extraction's capacitance (5 %); two extractions of one GDS give the same bytes;
and the comparison fails a netlist whose coupling capacitance went to ground (as extresist's does).

Pairs are compared from 0.1 fF up (in either netlist): Magic prints its smallest couplings (a few
aF) with 2 to 4 digits, so 5 % of them is a rounding question, and a coupling below 0.1 fF is
under 5 % of any circuit net's total (2 fF and more), so it cannot move a net's figures; those
pairs still count in each net's total, which is compared without a floor. (The join moves no
capacitance between pairs, so it also passes with no floor at all; that is checked too.)"""
import os
import random
import re

import pytest

from gapass import pex
from gapass.design import default_size
from gapass.ldo import Ldo
from gapass.pexjoin import _SUFFIX, _nets_of_subckt, _read, cap_table, compare, ext_coords, join, net_of

SIZE = default_size()
TOP = Ldo(SIZE).name
FLOOR = 0.1e-15


@pytest.fixture(scope="module")
def ext(tmp_path_factory, main_build):
    """Two extractions of one GDS, in folders whose paths differ in length (Magic's run-to-run
    noise follows its environment): the real design's build (build/dll-2mA: its GDS and the
    extraction `make pex` wrote beside it, read here, never written) and one more of its GDS here."""
    main = main_build("pex")
    o = tmp_path_factory.mktemp("pex") / "second_extraction_in_a_longer_path"
    assert len(str(o)) != len(str(main))
    pex.extract(main / f"{TOP}.gds", TOP, o)
    return [main, o]


def texts(o):
    joined, conly = pex.outputs(TOP, o)
    return joined.read_text(), conly.read_text()


def tables(o, text=None):
    joined, conly = texts(o)
    nets = _nets_of_subckt(_read(conly, TOP))
    return cap_table(conly, TOP), cap_table(text or joined, TOP, nets), nets


def substrate(o):
    """The substrate node's name, as Magic's .ext file of the run gives it."""
    return ext_coords((o / "magic" / f"{TOP}.ext").read_text(), "")[1]


def couplings(table, sub):
    """Net-pair capacitances at or above the floor, the substrate's left out."""
    return {k: v for k, v in table[1].items() if sub not in k and v >= FLOOR}


def test_joined_netlist_keeps_every_net_and_pair_capacitance(ext):
    ref, got, _ = tables(ext[0])
    assert compare(ref, got, rel=0.05, floor=FLOOR) == []
    assert compare(ref, got, rel=0.05, floor=0.0) == []   # the join moves nothing: no floor needed
    sub = substrate(ext[0])
    assert len(couplings(got, sub)) == len(couplings(ref, sub)) > 20


def test_joined_netlist_has_r_network_devices_and_pins(ext):
    joined, conly = texts(ext[0])
    sub, ref = _read(joined, TOP), _read(conly, TOP)
    assert {"VIN", "VOUT", "VREF", "VSS"} <= set(sub.pins)
    kinds = [e.kind for e in sub.devices()]
    assert kinds.count("r") > 10 and kinds.count("x") == sum(1 for e in ref.devices() if e.kind == "x")
    nets = _nets_of_subckt(ref)
    for e in sub.devices():          # every node belongs to a net of the C-only extraction
        assert all(net_of(n, nets) for n in e.nodes), e.line()


def test_two_extractions_give_the_same_bytes(ext):
    for a, b in zip([*pex.outputs(TOP, ext[0]), pex.reduced_output(TOP, ext[0])],
                    [*pex.outputs(TOP, ext[1]), pex.reduced_output(TOP, ext[1])]):
        assert a.read_bytes() == b.read_bytes(), (a, b)


def scramble(text, rename, rng):
    """The netlist with its nodes renamed, its elements shuffled and each C's ends swapped."""
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.lower().startswith(".subckt"))
    j = next(k for k, l in enumerate(lines) if l.lower().startswith(".ends"))
    body = []
    for l in lines[i + 1:j]:
        t = [rename.get(x, x) for x in l.split()]
        if t and t[0][0] in "Cc":
            t[1:3] = t[2:0:-1]
        body.append(" ".join(t))
    rng.shuffle(body)
    return "\n".join(lines[:i + 1] + body + lines[j:]) + "\n"


def test_join_does_not_follow_magics_numbering_or_order(ext):
    """What changes between Magic runs (sub-node numbers, element order, capacitor direction) is
    planted on one run's files: the joined netlist is the same bytes."""
    m = ext[0] / "magic"
    conly, rc = (m / f"{TOP}.conly.raw.spice").read_text(), (m / f"{TOP}.rc.raw.spice").read_text()
    coords, sub = ext_coords((m / f"{TOP}.ext").read_text(), (m / f"{TOP}.res.ext").read_text())
    rng = random.Random(7)
    groups = {}
    for n in sorted(_nets_of_subckt(_read(rc, TOP))):
        if _SUFFIX.search(n):
            groups.setdefault((_SUFFIX.sub("", n), _SUFFIX.search(n).group(0)[1]), []).append(n)
    rename = {}
    for (base, letter), ns in groups.items():
        ks = list(range(len(ns)))
        rng.shuffle(ks)
        rename.update({n: f"{base}.{letter}{k}" for n, k in zip(ns, ks)})
    assert sum(a != b for a, b in rename.items()) > 100
    moved = {rename.get(n, n): c for n, c in coords.items()}
    assert join(scramble(conly, {}, rng), scramble(rc, rename, rng), TOP, moved, sub) == \
        join(conly, rc, TOP, coords, sub) == pex.outputs(TOP, ext[0])[0].read_text()


def to_ground(text, substrate):
    """The joined netlist with every net-to-net capacitor replaced by one to the substrate at each
    end (what extresist does with coupling capacitance)."""
    out, k = [], 0
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "Cc" and substrate not in t[1:3]:
            for n in t[1:3]:
                out.append(f"Cg{k} {n} {substrate} {t[3]}")
                k += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def test_comparison_fails_when_coupling_goes_to_ground(ext):
    joined, _ = texts(ext[0])
    sub = substrate(ext[0])
    ref, planted, _ = tables(ext[0], to_ground(joined, sub))
    assert couplings(planted, sub) == {}
    bad = compare(ref, planted, rel=0.05, floor=FLOOR)
    # every coupling pair above the floor fails, and so does the substrate's total; each other
    # net keeps its total (both ends of a coupling went to ground), so pairs must be compared
    failed = {tuple(b.split(":")[0].split()[1:]) for b in bad if b.startswith("pair ")}
    assert set(couplings(ref, sub)) <= failed
    assert [b for b in bad if b.startswith("net ")] == [b for b in bad if b.startswith(f"net {sub}:")] != []


def test_comparison_fails_on_extresists_own_netlist(ext):
    """Magic's extresist netlist (what pex.py wrote before) fails the same comparison."""
    raw = ext[0] / "magic" / f"{TOP}.rc.raw.spice"
    ref, old, _ = tables(ext[0], raw.read_text())
    bad = compare(ref, old, rel=0.05, floor=FLOOR)
    sub = substrate(ext[0])
    assert len(couplings(old, sub)) < len(couplings(ref, sub)) / 2
    assert any(b.startswith("pair ") for b in bad)


def test_comparison_tolerance_just_inside_and_just_past():
    ref = ({"a": 10e-15, "b": 10e-15}, {("a", "b"): 10e-15})
    inside = ({"a": 10.49e-15, "b": 9.51e-15}, {("a", "b"): 10.49e-15})
    past = ({"a": 10.51e-15, "b": 10e-15}, {("a", "b"): 9.49e-15})
    assert compare(ref, inside) == []
    bad = compare(ref, past)
    assert len(bad) == 2 and bad[0].startswith("net a") and bad[1].startswith("pair a b")
    # below the floor in both: not compared; above it in one only: compared
    assert compare(({}, {("a", "b"): 0.05e-15}), ({}, {("a", "b"): 0.09e-15}), floor=FLOOR) == []
    assert compare(({}, {}), ({}, {("a", "b"): 0.2e-15}), floor=FLOOR) != []


def test_failed_extraction_leaves_no_netlist(tmp_path):
    joined, conly = pex.outputs(TOP, tmp_path)
    reduced = pex.reduced_output(TOP, tmp_path)
    for f in (joined, conly, reduced):
        f.write_text("stale\n")
    bad = tmp_path / "broken.gds"
    bad.write_bytes(b"not a gds")
    with pytest.raises(pex.PexError):
        pex.extract(bad, TOP, tmp_path)
    assert not joined.exists() and not conly.exists() and not reduced.exists()


def test_a_failed_operating_point_stops_the_reduction_and_leaves_no_netlist(tmp_path, ext, monkeypatch):
    """The reduction needs the full network's .op: when ngspice cannot give it (here: ngspice
    replaced by a command that fails), extraction stops with the reason and writes nothing."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: simulated crash' >&2\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    gds = ext[0] / f"{TOP}.gds"
    with pytest.raises(pex.PexError, match="full network's .op failed"):
        pex.extract(gds, TOP, tmp_path / "o")
    assert not any(p.exists() for p in (*pex.outputs(TOP, tmp_path / "o"), pex.reduced_output(TOP, tmp_path / "o")))


def test_cap_values_written_in_femtofarads(ext):
    joined, _ = texts(ext[0])
    caps = [l for l in joined.splitlines() if l.startswith("C")]
    assert caps and all(re.fullmatch(r"C\d+ \S+ \S+ [0-9.e+-]+f", l) for l in caps)
