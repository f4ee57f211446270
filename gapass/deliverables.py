"""What the product asks gapass to build (spec.yaml `deliverables`), and what of it is built.

Each item has an id, what it is, its kind (size, cell, view, signoff, bench, row, run, topology,
tiler, acceptance, fault), whether it is built once for the block (`per: block`) or once for each
size (`per: size`), what is built of it (`built`: true or false for a block item, the list of sizes
built for a size item), and what shows it built (`make`: a target; `tests`: test node ids of
tests/, a node id without brackets standing for all of its parametrisations).

Whatever is not built stands in unmet.yaml's `not_built` list, with the reason, beside the
measured misses (`misses`): the one unmet list that CI prints. The two are held together both
ways (`audit_lists`): an item not built that the list does not hold, or a built one that it
still holds, fails; and an item marked built whose tests did not all pass in a whole test
session fails that session (`audit_evidence`, called by tests/conftest.py when `make test` runs
the whole suite).
"""
from .design import SpecError

KINDS = ("size", "cell", "view", "signoff", "bench", "row", "run", "topology", "tiler", "acceptance",
         "fault")
PER = ("block", "size")


def items(spec):
    """The deliverables, each checked where it enters (one line naming the key on a refusal)."""
    out, ids = [], set()
    sizes = list(spec["sizes"])
    for i, d in enumerate(spec.get("deliverables") or []):
        where = f"spec.yaml: deliverables[{i}]"
        if not isinstance(d, dict):
            raise SpecError(f"{where}: {d!r} is not a mapping")
        for k in ("id", "what", "kind", "per"):
            if not isinstance(d.get(k), str) or not d[k].strip():
                raise SpecError(f"{where}.{k}: missing or not a word")
        where = f"spec.yaml: deliverables[{d['id']}]"
        if d["id"] in ids:
            raise SpecError(f"{where}: the id is given twice")
        ids.add(d["id"])
        if d["kind"] not in KINDS:
            raise SpecError(f"{where}.kind: {d['kind']!r} is not one of {', '.join(KINDS)}")
        if d["per"] not in PER:
            raise SpecError(f"{where}.per: {d['per']!r} is not one of {', '.join(PER)}")
        built = d.get("built")
        if d["per"] == "block" and not isinstance(built, bool):
            raise SpecError(f"{where}.built: a block item is built: true or false, not {built!r}")
        if d["per"] == "size" and not (isinstance(built, list) and all(s in sizes for s in built)):
            raise SpecError(f"{where}.built: a size item is built: [sizes of spec.yaml], not {built!r}")
        tests = d.get("tests") or []
        if not isinstance(tests, list) or not all(isinstance(t, str) and "::" in t for t in tests):
            raise SpecError(f"{where}.tests: a list of test node ids (tests/FILE.py::NAME), not {tests!r}")
        if built and not tests and not d.get("make"):
            raise SpecError(f"{where}: marked built, but names no make target or test that shows it")
        out.append(d)
    if not out:
        raise SpecError("spec.yaml: deliverables: missing or empty")
    return out


def pairs(spec, deliverables=None):
    """{(id, size or None): built?} over every item and, for a size item, every size."""
    out = {}
    for d in deliverables if deliverables is not None else items(spec):
        if d["per"] == "block":
            out[(d["id"], None)] = d["built"]
        else:
            for s in spec["sizes"]:
                out[(d["id"], s)] = s in d["built"]
    return out


def not_built_pairs(entries):
    """{(id, size or None): entry} of unmet.yaml's not_built entries (`sizes:` spread)."""
    out = {}
    for e in entries:
        for s in (e.get("sizes") or [None]):
            out[(e.get("item"), s)] = e
    return out


def audit_lists(spec, not_built, deliverables=None):
    """Failures of unmet.yaml's not_built list against the deliverables: an entry naming no item
    (or a size the item does not have, or no reason), an item not built that no entry holds, a
    built item still held."""
    have = pairs(spec, deliverables)
    listed = not_built_pairs(not_built)
    out = []
    for (i, s), e in listed.items():
        tag = i if s is None else f"{i} for {s}"
        if (i, s) not in have:
            out.append(f"unmet list: not_built names {tag}, which is no deliverable of spec.yaml"
                       + (" (a size item names its sizes; a block item none)" if any(k[0] == i for k in have) else ""))
        elif have[(i, s)]:
            out.append(f"unmet list: {tag} is marked built in spec.yaml but still listed as not built: "
                       f"take it off the list")
        if not str(e.get("why") or "").strip():
            out.append(f"unmet list: not_built {tag} says no reason (why)")
    for (i, s), built in have.items():
        if not built and (i, s) not in listed:
            out.append(f"unmet list: {i if s is None else f'{i} for {s}'} is not built, and the list "
                       f"does not hold it")
    return out


def matching_tests(node, collected):
    """The collected node ids that `node` names (itself, or its parametrisations)."""
    return [c for c in collected if c == node or c.startswith(node + "[")]


def audit_evidence(spec, outcomes, deliverables=None):
    """Failures of the built items' evidence in one test session: outcomes is {node id: outcome}
    ('passed', 'failed', 'skipped', ...) of every test collected. Each test node of a built item
    must have been collected and every one of its parametrisations must have passed."""
    out = []
    for d in deliverables if deliverables is not None else items(spec):
        if not d["built"]:          # false, or no size built
            continue
        for node in d.get("tests") or []:
            got = matching_tests(node, outcomes)
            if not got:
                out.append(f"deliverable {d['id']} is marked built, but its test {node} does not exist")
                continue
            bad = [f"{c} {outcomes[c]}" for c in got if outcomes[c] != "passed"]
            if bad:
                out.append(f"deliverable {d['id']} is marked built, but its test did not pass: "
                           + ", ".join(bad[:3]) + (f" and {len(bad) - 3} more" if len(bad) > 3 else ""))
    return out


def render_not_built(spec, not_built, deliverables=None):
    """One line per not_built entry: the item's words, for which sizes, why."""
    what = {d["id"]: d["what"] for d in (deliverables if deliverables is not None else items(spec))}
    lines = []
    for e in not_built:
        sizes = e.get("sizes")
        lines.append(f"  - not built: {what.get(e.get('item'), '?')} [{e.get('item')}]"
                     + (f", for {', '.join(sizes)}" if sizes else "") + f": {e.get('why', '')}".rstrip())
    return lines


def main(argv=None):
    """`make unmet`: print the whole unmet list; fail (one line each) when it and spec.yaml's
    deliverables disagree, or when either cannot be read."""
    import argparse
    import sys
    from .check import UNMET, load_unmet, render_unmet
    from .design import load_spec
    ap = argparse.ArgumentParser(prog="python -m gapass.deliverables", description=main.__doc__.split("\n")[0])
    ap.add_argument("--unmet", default=str(UNMET))
    a = ap.parse_args(argv)
    try:
        spec = load_spec()
        unmet = load_unmet(a.unmet)
        failures = audit_lists(spec, unmet["not_built"])
        text = render_unmet(unmet, spec)
    except SpecError as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 1
    print(text)
    for f in failures:
        print(f"unmet: {f}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
