"""The first milestone (issue 6): every binding row of the brief confirmed or revised once, with a
reason and the brief's figure beside it; after it the table is frozen. FROZEN is the table as the
milestone fixed it: a later change of any limit (brief or revised), kind, unit, binding or source
fails here, and so does a row added or taken away without this file being changed with it."""
from gapass.check import check_revision, limit_of
from gapass.design import load_spec

spec = load_spec()
rows = {r["name"]: r for r in spec["rows"]}

# name: (kind, unit, brief_limit, revised_limit, binding, source), as fixed on 2026-12-16
FROZEN = {
    "vout": ("window", "V", {"nominal": 0.9, "tol_pct": 2.0}, None, True, "brief"),
    "dropout": ("max", "mV", 200, None, True, "brief"),
    "iq": ("max", "uA", 60, None, True, "brief"),
    "load_regulation": ("max", "mV", 12, None, True, "brief"),
    "psrr_100k": ("min", "dB", 40, None, True, "brief"),
    "pm_noload": ("min", "deg", 45, None, True, "brief"),
    "pm_imax": ("min", "deg", 45, None, True, "brief"),
    "gm_noload": ("min", "dB", 10, None, True, "own"),
    "gm_imax": ("min", "dB", 10, None, True, "own"),
    "damping": ("min", "1", 0.5, None, True, "own"),
    "step_undershoot": ("max", "mV", 50, None, False, "brief"),
}


def table(rs):
    return {n: (r["kind"], r["unit"], r["brief_limit"], r.get("revised_limit"), r["binding"],
                r.get("source", "brief")) for n, r in rs.items()}


def test_table_is_frozen():
    assert table(rows) == FROZEN


def test_every_brief_binding_row_has_its_milestone_decision():
    decided = spec["milestone"]["rows"]
    brief_binding = {n for n, r in rows.items() if r["binding"] and r.get("source", "brief") == "brief"}
    assert set(decided) == brief_binding
    for name, d in decided.items():
        r = rows[name]
        assert d["decision"] in ("confirmed", "revised"), name
        assert d["brief"] and len(d["reason"].split()) >= 8, name     # the brief's figure and a reason
        if d["decision"] == "confirmed":
            assert r["revised_limit"] is None and limit_of(r) == limit_of(dict(r, revised_limit=None))
        else:
            assert r["revised_limit"] is not None and r["revised_reason"]
            check_revision(r)                                          # within a factor of 2 / 6 dB / 10 deg


def test_a_changed_limit_fails_the_freeze():
    """The case just past the freeze: one limit moved by the smallest step, or a revision added."""
    for name in FROZEN:
        moved = {n: dict(r) for n, r in rows.items()}
        lim = moved[name]["brief_limit"]
        moved[name]["brief_limit"] = dict(lim, tol_pct=lim["tol_pct"] + 0.1) if isinstance(lim, dict) else lim + 1e-6
        assert table(moved) != FROZEN, name
        revised = {n: dict(r) for n, r in rows.items()}
        revised[name]["revised_limit"] = revised[name]["brief_limit"]
        assert table(revised) != FROZEN, name
