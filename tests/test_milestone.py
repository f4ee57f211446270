"""The first milestone (2026-12-16): every binding row of the product brief (section Binding rows)
confirmed, with a reason; after it the table is frozen. FROZEN is the table as the milestone fixed it: a later
change of any limit, kind, unit, binding or source fails here, and so does a row added or taken
away without this file being changed with it."""
from gapass.design import load_spec

spec = load_spec()
rows = {r["name"]: r for r in spec["rows"]}

# name: (kind, unit, limit, binding, source), as fixed on 2026-12-16 (source None: a row of the
# product brief, section Binding rows or its stretch rows; "own": ours)
FROZEN = {
    "vout": ("window", "V", {"nominal": 0.9, "tol_pct": 2.0}, True, None),
    "dropout": ("max", "mV", 200, True, None),
    "iq": ("max", "uA", 60, True, None),
    "load_regulation": ("max", "mV", 12, True, None),
    "psrr_100k": ("min", "dB", 40, True, None),
    "pm_noload": ("min", "deg", 45, True, None),
    "pm_imax": ("min", "deg", 45, True, None),
    "gm_noload": ("min", "dB", 10, True, "own"),
    "gm_imax": ("min", "dB", 10, True, "own"),
    "damping": ("min", "1", 0.5, True, "own"),
    "step_undershoot": ("max", "mV", 50, False, None),
}


def table(rs):
    return {n: (r["kind"], r["unit"], r["limit"], r["binding"], r.get("source")) for n, r in rs.items()}


def test_table_is_frozen():
    assert table(rows) == FROZEN


def test_every_binding_row_of_the_table_has_its_milestone_decision():
    decided = spec["milestone"]["rows"]
    table_binding = {n for n, r in rows.items() if r["binding"] and "source" not in r}
    assert set(decided) == table_binding
    for name, d in decided.items():
        assert d["decision"] == "confirmed", name                      # each at its figure in the product brief
        assert d["limit"] and len(d["reason"].split()) >= 8, name     # the limit in words and a reason


def test_a_changed_limit_fails_the_freeze():
    """The case just past the freeze: one limit moved by the smallest step either way, or its
    source changed."""
    for name in FROZEN:
        for step in (1e-6, -1e-6):
            moved = {n: dict(r) for n, r in rows.items()}
            lim = moved[name]["limit"]
            moved[name]["limit"] = dict(lim, tol_pct=lim["tol_pct"] + step) if isinstance(lim, dict) else lim + step
            assert table(moved) != FROZEN, name
        other = {n: dict(r) for n, r in rows.items()}
        other[name]["source"] = None if other[name].get("source") == "own" else "own"
        if other[name]["source"] is None:
            del other[name]["source"]
        assert table(other) != FROZEN, name
