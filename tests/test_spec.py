"""The spec table against the product brief (its Requirements and its sections Binding rows and Stretch
rows, copied unchanged into tests/fixtures/product_rows.md), and the limits and corners the checks use
against spec.yaml."""
import re

import pytest

from gapass.check import fmt_limit, is_own, limit_of, shown_limit
from gapass.design import ROOT, SpecError, load_spec

PRODUCT_ROWS = ROOT / "tests" / "fixtures" / "product_rows.md"
spec = load_spec()
rows = {r["name"]: r for r in spec["rows"]}


def product_rows():
    assert PRODUCT_ROWS.exists(), f"{PRODUCT_ROWS} is missing"
    return PRODUCT_ROWS.read_text()


def test_binding_rows_match_brief():
    t = product_rows()
    m = re.search(r"VOUT ([\d.]+) V ±(\d+)%", t)
    assert rows["vout"]["limit"] == {"nominal": float(m[1]), "tol_pct": float(m[2])}
    assert rows["dropout"]["limit"] == float(re.search(r"dropout ≤(\d+) mV at Imax", t)[1])
    assert rows["iq"]["limit"] == float(re.search(r"IQ ≤(\d+) µA", t)[1])
    assert rows["load_regulation"]["limit"] == float(re.search(r"load regulation ≤(\d+) mV", t)[1])
    assert rows["psrr_100k"]["limit"] == float(re.search(r"PSRR ≥(\d+) dB up to 100 kHz", t)[1])
    pm = float(re.search(r"phase margin ≥(\d+)°", t)[1])
    assert rows["pm_noload"]["limit"] == pm and rows["pm_imax"]["limit"] == pm
    assert rows["step_undershoot"]["limit"] == float(re.search(r"step undershoot ≤(\d+) mV", t)[1])
    assert rows["psrr_100k"]["freq_hz"] == float(re.search(r"PSRR ≥\d+ dB up to (\d+) kHz", t)[1]) * 1e3
    assert rows["step_undershoot"]["rise_s"] == pytest.approx(float(re.search(r"load step from 0 to Imax in (\d+) ns", t)[1]) * 1e-9)
    binding = re.search(r"Binding rows.*?\n\n", t, re.S)[0]
    # six lines in the product brief, section Binding rows; phase margin is one line for two
    # conditions, so two rows here
    assert binding.count("\n- ") == 6
    assert sorted(r["name"] for r in spec["rows"] if r["binding"] and "source" not in r) == sorted(
        ["vout", "dropout", "iq", "load_regulation", "psrr_100k", "pm_noload", "pm_imax"])
    assert not rows["step_undershoot"]["binding"]


def test_own_rows_are_marked_and_hold_our_figures():
    """The stability rows of our own: marked `source: own`, binding, with our figures as their
    limits, printed "(own)" beside them; every other row has no `source` (a row of the product brief)."""
    own = {n: r for n, r in rows.items() if r.get("source") == "own"}
    assert set(own) == {"gm_noload", "gm_imax", "damping"}
    assert all(r.get("source", "own") == "own" for r in rows.values())
    for r in own.values():
        assert r["binding"] and r["kind"] == "min"
        assert shown_limit(dict(limit=fmt_limit(r), own=is_own(r))).endswith(" (own)")
    assert not any(is_own(r) for n, r in rows.items() if n not in own)
    # gain margin: one row per load, as pm_noload / pm_imax
    for load in ("noload", "imax"):
        r = own[f"gm_{load}"]
        assert r["figures"] == [f"gm_{load}"] and r["unit"] == "dB" and r["limit"] == 10
        assert r["conditions"].split(",")[0] == rows[f"pm_{load}"]["conditions"].split(",")[0]
    d = own["damping"]
    assert d["figures"] == ["damping_noload", "damping_mid", "damping_imax"]
    assert d["unit"] == "1" and spec["units"]["1"] == 1.0 and d["limit"] == 0.5
    # the limits the check uses are these
    assert limit_of(own["gm_noload"]) == limit_of(own["gm_imax"]) == (10.0, None)
    assert limit_of(d) == (0.5, None)


def test_limits_used_by_the_check_are_the_table_values():
    for r in spec["rows"]:
        lo, hi = limit_of(r)
        lim = r["limit"]
        if r["kind"] == "window":
            assert (lo, hi) == pytest.approx((lim["nominal"] * (1 - lim["tol_pct"] / 100),
                                              lim["nominal"] * (1 + lim["tol_pct"] / 100)))
        elif r["kind"] == "max":
            assert (lo, hi) == (None, lim)
        else:
            assert (lo, hi) == (lim, None)


def test_sizes_and_supply_match_brief():
    t = product_rows()
    names = re.search(r"Sizes? ?:?.*?(dll-\dmA), (pibank-\dmA), (clocktree-\d+mA)", t, re.S) or \
        re.search(r"sizes: (dll-\dmA), (pibank-\dmA), (clocktree-\d+mA)", t)
    assert names, "sizes not found in the product brief"
    assert list(spec["sizes"]) == list(names.groups())
    for name, s in spec["sizes"].items():
        assert s["imax"] == pytest.approx(float(re.search(r"(\d+)mA", name)[1]) * 1e-3)
    m = re.search(r"VIN ([\d.]+) to ([\d.]+) V", t)
    assert (spec["supply"]["vin_min"], spec["supply"]["vin_max"]) == (float(m[1]), float(m[2]))
    assert spec["supply"]["vref"] == pytest.approx(float(re.search(r"ideal ([\d.]+) V reference", t)[1]))


def test_corner_table_matches_brief_and_kit():
    t = product_rows()
    temps = re.search(r"at (-?\d+), (-?\d+) and (-?\d+) °C", t)
    assert spec["corner_table"]["temp_c"] == [int(x) for x in temps.groups()]
    assert {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"} == set(spec["corner_table"]["mos"])
    from gapass.kit import find_kit
    kit = find_kit()
    for kind in ("mos", "res", "cap"):
        lib = kit.lib[kind].read_text()
        for section in spec["corner_table"][kind]:
            assert re.search(rf"^\.lib {section}\s*$", lib, re.M | re.I), f"{section} not in {kit.lib[kind].name}"
    for name, c in spec["ci_corners"].items():
        for kind in ("mos", "res", "cap", "temp_c", "vin"):
            assert c[kind] in spec["corner_table"][kind], (name, kind)
        assert c.get("why"), f"ci corner {name} has no reason written beside it"
    # the product brief: typical and at least two extreme corners (the set itself is chosen from the data:
    # tests/test_corners.py); here it reaches both ends of VIN and of temperature
    assert "typical" in spec["ci_corners"] and len(spec["ci_corners"]) >= 3
    cs = spec["ci_corners"].values()
    assert {spec["supply"]["vin_min"], spec["supply"]["vin_max"]} <= {c["vin"] for c in cs}
    t = spec["corner_table"]["temp_c"]
    assert {min(t), max(t)} <= {c["temp_c"] for c in cs}


def test_a_row_holds_one_limit_and_no_other_key():
    """A limit never changes: a row has one limit, `limit`, and the validator refuses any key a
    row does not have (a second limit beside the first among them)."""
    import copy
    from gapass.validate import ROW_KEYS, validate_spec
    for r in spec["rows"]:
        assert set(r) <= ROW_KEYS and "limit" in r, r["name"]
    for key in ("limit2", "old_limit", "limit_note"):
        bad = copy.deepcopy(spec)
        bad["rows"][1][key] = bad["rows"][1]["limit"]
        with pytest.raises(SpecError, match=rf"rows\[dropout\]\.{key}: not a key of a row"):
            validate_spec(bad, ROOT / "spec.yaml")
