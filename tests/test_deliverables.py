"""The one unmet list against spec.yaml's deliverables: every item not built is on the list (with
its sizes and reason), no built item is, and every built item names tests that exist; planted
lists and outcomes show each rule failing. The session-level rule (a built item's tests passed)
is tests/conftest.py's, with audit_evidence below."""
import copy
import os
import subprocess
import sys

import pytest

from gapass import deliverables as dl
from gapass.check import load_unmet, render_unmet
from gapass.design import ROOT, SpecError, load_spec

spec = load_spec()
unmet = load_unmet()


@pytest.fixture(scope="module")
def collected():
    """Every test node id of tests/ (pytest --collect-only, in a process of its own)."""
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", "tests"],
                       cwd=ROOT, capture_output=True, text=True, timeout=300,
                       env={k: v for k, v in os.environ.items() if k != "GAPASS_WHOLE_SUITE"})
    ids = [l for l in r.stdout.splitlines() if "::" in l]
    assert r.returncode == 0 and len(ids) > 100, r.stdout[-2000:] + r.stderr[-2000:]
    return ids


def test_the_unmet_list_and_the_deliverables_agree():
    assert dl.audit_lists(spec, unmet["not_built"]) == []


def test_every_built_items_tests_exist_and_no_unbuilt_items_do(collected):
    """A built item's tests are collected; an item not built for any size names tests that do not
    exist yet (were they there, it would be built and off the list)."""
    for d in dl.items(spec):
        found = {t: dl.matching_tests(t, collected) for t in d.get("tests") or []}
        if d["built"]:
            assert all(found.values()), (d["id"], [t for t, f in found.items() if not f])
        elif d.get("tests"):
            assert not any(found.values()), (f"{d['id']} is marked not built, but its tests exist: "
                                             f"take it off the unmet list and mark it built", found)


def test_the_brief_is_all_there():
    """Every size, leaf cell, view and bench the product brief names is an item."""
    ids = {d["id"] for d in dl.items(spec)}
    cells = {"cell_pass_unit", "cell_ea", "cell_accelerator", "cell_divider_segment", "cell_cap_unit",
             "cell_dummy", "cell_guard_ring"}
    views = {"view_spice", "view_gds", "view_lef", "view_symbol", "view_veriloga", "view_datasheet"}
    benches = {"bench_line", "bench_load", "bench_dropout", "bench_iq", "bench_psrr", "bench_loop_gain",
               "bench_load_step", "bench_startup", "bench_noise", "bench_delay_line"}
    faults = {"fault_half_pass_units", "fault_divider_long", "fault_tail_4x", "fault_gs_short",
              "fault_metal_spacing", "fault_net_open"}
    assert cells | views | benches | faults | {"size", "drc", "lvs", "pex", "acc_nsweep", "acc_rings",
                                               "acc_veriloga_check", "mc_500", "corners_405"} <= ids
    per_size = {d["id"] for d in dl.items(spec) if d["per"] == "size"}
    assert views | benches | {"size", "drc", "lvs", "pex"} <= per_size


def _spec_with(built_changes):
    s = copy.deepcopy(spec)
    for d in s["deliverables"]:
        if d["id"] in built_changes:
            d["built"] = built_changes[d["id"]]
    return s


def test_an_item_not_built_missing_from_the_list_fails():
    nb = [e for e in unmet["not_built"] if e["item"] != "view_lef"]
    out = dl.audit_lists(spec, nb)
    assert len(out) == 3 and all("view_lef for" in f and "does not hold it" in f for f in out), out
    # one size of a size item taken off
    nb = [dict(e, sizes=e["sizes"][1:]) if e["item"] == "view_lef" else e for e in unmet["not_built"]]
    out = dl.audit_lists(spec, nb)
    assert out == ["unmet list: view_lef for dll-2mA is not built, and the list does not hold it"], out
    # a block item
    nb = [e for e in unmet["not_built"] if e["item"] != "fault_tail_4x"]
    assert dl.audit_lists(spec, nb) == ["unmet list: fault_tail_4x is not built, and the list does not hold it"]


def test_a_built_item_still_listed_fails():
    s = _spec_with({"fault_tail_4x": True, "view_lef": ["dll-2mA"]})
    out = dl.audit_lists(s, unmet["not_built"])
    assert sorted(out) == sorted([
        "unmet list: fault_tail_4x is marked built in spec.yaml but still listed as not built: take it off the list",
        "unmet list: view_lef for dll-2mA is marked built in spec.yaml but still listed as not built: take it off the list"]), out


def test_a_list_entry_naming_no_item_or_no_reason_fails():
    nb = unmet["not_built"] + [{"item": "view_gerber", "why": "x"}]
    assert any("view_gerber, which is no deliverable" in f for f in dl.audit_lists(spec, nb))
    nb = [dict(e, sizes=None) if e["item"] == "view_lef" else e for e in unmet["not_built"]]
    nb = [{k: v for k, v in e.items() if v is not None} for e in nb]
    out = dl.audit_lists(spec, nb)
    assert any("a size item names its sizes" in f for f in out), out
    nb = [dict(e, why=" ") if e["item"] == "fault_tail_4x" else e for e in unmet["not_built"]]
    assert dl.audit_lists(spec, nb) == ["unmet list: not_built fault_tail_4x says no reason (why)"]


def test_a_built_items_test_that_did_not_pass_fails_the_session():
    items = [dict(id="a", what="a", kind="cell", per="block", built=True, tests=["tests/t.py::test_a"]),
             dict(id="b", what="b", kind="view", per="size", built=["dll-2mA"], tests=["tests/t.py::test_b"]),
             dict(id="c", what="c", kind="view", per="size", built=[], tests=["tests/t.py::test_c"])]
    ok = {"tests/t.py::test_a": "passed", "tests/t.py::test_b[1]": "passed", "tests/t.py::test_b[2]": "passed",
          "tests/t.py::test_c": "failed"}
    assert dl.audit_evidence(spec, ok, items) == []          # c is not built: its test gates nothing here
    for node, outcome in (("tests/t.py::test_a", "failed"), ("tests/t.py::test_b[2]", "skipped"),
                          ("tests/t.py::test_b[1]", "not run")):
        out = dl.audit_evidence(spec, dict(ok, **{node: outcome}), items)
        assert len(out) == 1 and node in out[0] and outcome in out[0], out
    gone = {k: v for k, v in ok.items() if k != "tests/t.py::test_a"}
    assert dl.audit_evidence(spec, gone, items) == [
        "deliverable a is marked built, but its test tests/t.py::test_a does not exist"]


def test_bad_deliverables_are_refused_where_they_enter():
    for change, says in ((lambda d: d.update(per="chip"), "per: 'chip'"),
                         (lambda d: d.update(built="yes"), "built"),
                         (lambda d: d.pop("what"), ".what: missing"),
                         (lambda d: d.update(tests=["test_build"]), ".tests: a list of test node ids")):
        s = copy.deepcopy(spec)
        change(s["deliverables"][1])
        with pytest.raises(SpecError, match=says.replace("(", r"\(")):
            dl.items(s)
    s = copy.deepcopy(spec)
    s["deliverables"][1].update(tests=[], make=None)
    with pytest.raises(SpecError, match="marked built, but names no make target or test"):
        dl.items(s)


def test_render_names_every_item_not_built_and_every_miss():
    text = render_unmet(unmet, spec)
    lines = text.splitlines()
    assert lines[0].startswith(f"unmet list: {len(unmet['misses'])} binding row(s) not yet met, "
                               f"{len(unmet['not_built'])} item(s) not yet built")
    for e in unmet["not_built"]:
        line = next(l for l in lines if f"[{e['item']}]" in l)
        assert all(s in line for s in e.get("sizes") or []), line
    assert sum(l.startswith("  - not met: ") for l in lines) == len(unmet["misses"])
    assert render_unmet(dict(misses=[], not_built=[]), spec) == "unmet list: empty"


def _make_unmet(path, tmp_path):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "UNMET")}
    env.update(PDK="ihp-sg13g2", HOME=str(tmp_path))
    return subprocess.run(["make", "-s", "-C", str(ROOT), "unmet", f"UNMET={path}"], env=env,
                          capture_output=True, text=True, timeout=300)


def test_make_unmet_prints_the_whole_list_and_fails_when_it_disagrees(tmp_path):
    import yaml
    r = _make_unmet(ROOT / "unmet.yaml", tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip() == render_unmet(unmet, spec)
    short = dict(unmet, not_built=[e for e in unmet["not_built"] if e["item"] != "acc_nsweep"])
    (tmp_path / "short.yaml").write_text(yaml.safe_dump(short, sort_keys=False))
    r = _make_unmet(tmp_path / "short.yaml", tmp_path)
    assert r.returncode != 0
    assert "unmet: unmet list: acc_nsweep is not built, and the list does not hold it" in r.stderr, r.stderr
    for name, text in (("gone.yaml", None), ("garbled.yaml", "misses: [\n"), ("list.yaml", "- row: vout\n")):
        p = tmp_path / name
        if text is not None:
            p.write_text(text)
        r = _make_unmet(p, tmp_path)
        assert r.returncode != 0 and r.stderr.startswith("unmet: the unmet list"), (name, r.stdout, r.stderr)
        assert "Traceback" not in r.stderr
