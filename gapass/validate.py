"""Checks of spec.yaml and design.yaml before any tool runs. gapass.design's loaders call
validate_spec and validate_design, so every entry point gets them; `python -m gapass.validate
--size SIZE` checks both files (the Makefile's first step). A refusal is one line naming the file,
the size (design.yaml) and the key path:

    design.yaml: dll-2mA: ea.tail.w: 0.1 um is below the kit's minimum 0.15 um for sg13_lv_nmos

The kit's minimum device sizes are read from the kit, not retyped: the techParams of
libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json that the SG13_dev PCells take as Wmin/Lmin
(ihp/nmos_code.py, pmos_code.py: nmos_/pmos_minW 0.15u, minL 0.13u; ihp/rhigh_code.py: rhigh_minW
0.50u, rhigh_minL 0.96u; ihp/cmim_code.py: cmim_minLW 1.14u for w and l). The DRC deck agrees
(rule_decks/sg13g2_tech_default.json: Act_a 0.15, Gat_a 0.13; sg13g2_maximal.drc: Rhi.a 0.50,
MIM.a 1.14). The MOS PCells draw w/ng a finger and silently widen a finger below Wmin
(pmos_code.py: w = wmin), which would part the layout from the schematic: the MOS minimum holds
for w/ng."""
import argparse
import copy
import difflib
import json
import math
import re
import sys
from functools import lru_cache, reduce

from .design import SpecError, default_size, design_path, load_design, shown, spec_path
from .kit import KitError, find_kit
from .netlist import MODEL

COUNTS = {"n_pass", "ng", "m", "k", "n_top", "n_bottom"}   # whole numbers, at least 1
LENGTHS = {"w", "l"}                                       # micrometres, positive
KINDS = ("window", "max", "min")
SOURCES = ("own",)   # a row's `source`: absent for a row of the product brief (section Binding
                     # rows, and its stretch rows), `own` for ours
# The keys a row may have: one limit (`limit`), never a second one beside it.
ROW_KEYS = {"name", "figures", "what", "kind", "unit", "limit", "binding", "conditions", "source",
            "freq_hz", "rise_s"}
EPS = 1e-6   # um, far below the 5 nm grid: a size equal to the kit's minimum passes despite rounding


def _is_num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _join(where, key):
    return f"{where}.{key}" if where else str(key)


class _Check:
    """Raises the one-line SpecError of one file (and size); `where` is the key path."""

    def __init__(self, prefix):
        self.prefix = prefix

    def fail(self, where, msg):
        raise SpecError(f"{self.prefix}{where + ': ' if where else ''}{msg}")

    def mapping(self, v, where):
        if not isinstance(v, dict) or not v:
            self.fail(where, f"must be a non-empty mapping, not {v!r}")
        return v

    def get(self, d, k, where, want=None):
        """d[k], refused when absent or not what `want` asks: dict or list (non-empty), "num"
        (a number) or "pos" (a positive number)."""
        path = _join(where, k)
        if not isinstance(d, dict) or k not in d:
            self.fail(path, "missing key")
        v = d[k]
        if want is dict:
            self.mapping(v, path)
        if want is list and (not isinstance(v, list) or not v):
            self.fail(path, f"must be a non-empty list, not {v!r}")
        if want in ("num", "pos") and not _is_num(v):
            self.fail(path, f"{v!r} is not a number")
        if want == "pos" and v <= 0:
            self.fail(path, f"{v} is not positive")
        return v


# --- the kit ------------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def kit_sections(lib):
    """Section names of a corner library (lower case): `.LIB name` lines with one word."""
    return {s.lower() for s in re.findall(r"^\s*\.lib\s+(\S+)\s*$", lib.read_text(), re.M | re.I)}


def _si_um(s):
    m = re.fullmatch(r"([0-9.eE+-]+)\s*([munp]?)", str(s).strip())
    return float(m[1]) * {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[m[2]]


@lru_cache(maxsize=None)
def kit_minimums(klayout_dir):
    """{device kind: (min w, min l) in um} from the kit's PCell parameters (see the docstring)."""
    tech = klayout_dir / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    keys = {k: (f"{k}_minW", f"{k}_minL") for k in ("nmos", "pmos", "rhigh")} | {"cmim": ("cmim_minLW",) * 2}
    try:
        p = json.loads(tech.read_text())["techParams"]
        return {k: (_si_um(p[w]), _si_um(p[l])) for k, (w, l) in keys.items()}
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise KitError(f"nokit: no device minimums in {tech} ({type(e).__name__}: {e})") from None


# --- spec.yaml ----------------------------------------------------------------------------------

def _limit(c, row, key, kind, where):
    if kind != "window":
        return c.get(row, key, where, "num")
    lim, w = c.get(row, key, where), _join(where, key)
    if not isinstance(lim, dict):
        c.fail(w, f"a window limit is {{nominal: ..., tol_pct: ...}}, not {lim!r}")
    c.get(lim, "nominal", w, "num")
    c.get(lim, "tol_pct", w, "pos")


def _section(c, kit, kind, v, where):
    lib = kit.lib[kind]
    if not isinstance(v, str) or v.lower() not in kit_sections(lib):
        c.fail(where, f"{v!r} is not a section of the kit's {lib.name}")


def validate_spec(spec, path):
    """Refuse a spec (the content of spec.yaml at `path`) the flow cannot use. Sections not named
    here (e.g. ones other modules add) are let through; the ones named here are checked."""
    c = _Check(f"{shown(path)}: ")
    c.mapping(spec, "")
    units = c.get(spec, "units", "", dict)
    for u in units:
        c.get(units, u, "units", "pos")

    names, figures = set(), set()
    for i, row in enumerate(c.get(spec, "rows", "", list)):
        name = c.get(c.mapping(row, f"rows[{i}]"), "name", f"rows[{i}]")
        if not isinstance(name, str) or not name or name in names:
            c.fail(f"rows[{i}].name", f"{name!r} is not a name of its own")
        names.add(name)
        where = f"rows[{name}]"
        for f in c.get(row, "figures", where, list):
            if not isinstance(f, str) or f in figures:
                c.fail(f"{where}.figures", f"{f!r} is not a figure name of its own")
            figures.add(f)
        kind = c.get(row, "kind", where)
        if kind not in KINDS:
            c.fail(f"{where}.kind", f"{kind!r} is not one of {', '.join(KINDS)}")
        unit = c.get(row, "unit", where)
        if not isinstance(unit, str) or unit not in units:
            c.fail(f"{where}.unit", f"{unit!r} is not a key of units ({', '.join(units)})")
        _limit(c, row, "limit", kind, where)
        for k in row:         # a limit is the specification's and never changes: one key, `limit`
            if k not in ROW_KEYS:
                c.fail(f"{where}.{k}", f"not a key of a row (a row has one limit, `limit`){_hint(k, ROW_KEYS)}")
        if not isinstance(c.get(row, "binding", where), bool):
            c.fail(f"{where}.binding", f"{row['binding']!r} is not true or false")
        if "source" in row and row["source"] not in SOURCES:
            c.fail(f"{where}.source", f"{row['source']!r} is not one of {', '.join(SOURCES)} (or absent)")
        for k in ("freq_hz", "rise_s"):      # bench settings some rows carry
            if k in row:
                c.get(row, k, where, "pos")

    sizes = c.get(spec, "sizes", "", dict)
    for s, v in sizes.items():
        c.mapping(v, f"sizes.{s}")
        c.get(v, "imax", f"sizes.{s}", "pos")
        if not isinstance(v.get("default", False), bool):
            c.fail(f"sizes.{s}.default", f"{v['default']!r} is not true or false")
    if sum(bool(v.get("default")) for v in sizes.values()) != 1:
        c.fail("sizes", "exactly one size must be the default (default: true)")

    sup = c.get(spec, "supply", "", dict)
    for k in ("vin_min", "vin_nom", "vin_max", "vout_nom", "vref"):
        c.get(sup, k, "supply", "pos")
    if not sup["vin_min"] < sup["vin_nom"] < sup["vin_max"]:
        c.fail("supply", f"vin_min < vin_nom < vin_max does not hold "
                         f"({sup['vin_min']}, {sup['vin_nom']}, {sup['vin_max']})")

    dro = c.get(spec, "dropout", "", dict)
    sweep = c.get(dro, "vin_sweep", "dropout")
    if not (isinstance(sweep, list) and len(sweep) == 3 and all(map(_is_num, sweep))) \
            or sweep[2] <= 0 or not min(sweep[:2]) < sup["vin_nom"] <= max(sweep[:2]):
        c.fail("dropout.vin_sweep", f"{sweep!r} is not [start, stop, step > 0] in V spanning "
                                    f"supply.vin_nom {sup['vin_nom']}")
    c.get(dro, "fall_pct", "dropout", "pos")

    kit = find_kit()
    table = c.get(spec, "corner_table", "", dict)
    for kind in ("mos", "res", "cap", "temp_c", "vin"):
        for v in c.get(table, kind, "corner_table", list):
            if kind in kit.lib:
                _section(c, kit, kind, v, f"corner_table.{kind}")
            elif not _is_num(v):
                c.fail(f"corner_table.{kind}", f"{v!r} is not a number")
    corners = c.get(spec, "ci_corners", "", dict)
    for name, corner in corners.items():
        where = f"ci_corners.{name}"
        c.mapping(corner, where)
        for kind in ("mos", "res", "cap", "temp_c", "vin"):
            v = c.get(corner, kind, where)
            if kind in kit.lib:
                _section(c, kit, kind, v, f"{where}.{kind}")
            if v not in table[kind]:
                c.fail(f"{where}.{kind}", f"{v!r} is not in corner_table.{kind} "
                                          f"({', '.join(map(str, table[kind]))})")
    _current_density(c, spec)
    from .deliverables import items
    try:
        items(spec)
    except SpecError as e:
        c.fail("", str(e).removeprefix("spec.yaml: "))


K_B = 8.617333262e-5   # eV/K


def black_factor(ea_ev, n, t_quoted_c, t_hot_c):
    """The current-density factor that keeps an electromigration lifetime quoted at t_quoted_c
    at t_hot_c, from Black's equation MTTF ~ J^-n exp(Ea/kT): 1 when t_hot_c is not hotter."""
    if t_hot_c <= t_quoted_c:
        return 1.0
    return math.exp(ea_ev / (n * K_B) * (1 / (t_hot_c + 273.15) - 1 / (t_quoted_c + 273.15)))


def _current_density(c, spec):
    """spec.yaml's current_density: the kit's electromigration limits, by layer (layer names of
    cells/draw.py's LAYERS), and the derating to the hottest corner (recomputed here)."""
    from .cells.draw import LAYERS     # here: it loads klayout.db, which the rest does not need
    cd = c.get(spec, "current_density", "", dict)
    w = "current_density"
    if not isinstance(c.get(cd, "source", w), str):
        c.fail(f"{w}.source", "must say where the limits come from")
    t_q = c.get(cd, "quoted_at_c", w, "num")
    c.get(cd, "lifetime_years", w, "pos")
    for key, want in (("metals", dict), ("cuts_ma", dict)):
        for name, v in c.get(cd, key, w, want).items():
            if name not in LAYERS or "." in name:
                c.fail(f"{w}.{key}.{name}", f"not a layer of gapass/cells/draw.py LAYERS{_hint(name, LAYERS)}")
            if key == "cuts_ma":
                c.get(cd[key], name, f"{w}.{key}", "pos")
                continue
            m = _join(f"{w}.{key}", name)
            c.get(c.mapping(v, m), "ma_per_um", m, "pos")
            narrow = [k for k in ("w_wide_um", "narrow_ma", "w_min_um") if k in v]
            if narrow:
                for k in ("w_wide_um", "narrow_ma", "w_min_um"):
                    c.get(v, k, m, "pos")
                if v["w_min_um"] >= v["w_wide_um"]:
                    c.fail(m, f"w_min_um {v['w_min_um']} is not below w_wide_um {v['w_wide_um']}")
    d = c.get(cd, "derating", w, dict)
    wd = f"{w}.derating"
    f = c.get(d, "factor", wd, "pos")
    n, ea = c.get(d, "black_n", wd, "pos"), c.get(d, "ea_ev", wd, "pos")
    if not isinstance(d.get("reason"), str) or not d["reason"].strip():
        c.fail(f"{wd}.reason", "must say why the limits are derated")
    hot = max(spec["corner_table"]["temp_c"])
    want = black_factor(ea, n, t_q, hot)
    if abs(f - want) > 0.005:
        c.fail(f"{wd}.factor", f"{f} is not Black's factor {want:.3f} (n = {n:g}, Ea = {ea:g} eV, "
                               f"{t_q:g} C to the hottest corner_table.temp_c {hot:g} C)")


# --- design.yaml --------------------------------------------------------------------------------

class _Missing(Exception):
    """A key the cells read is absent; args[0] is its key path."""


class _Reads(dict):
    """A copy of one size's design parameters that records every key the cells read (as key
    paths in `seen`) and raises _Missing for an absent one. Every w is replaced by a tag value
    (tags: tag -> (path, original mapping)), so the devices the cells make tell which device
    each parameter set sizes: the kit's minimums differ by device."""

    def __init__(self, d, where, seen, tags):
        super().__init__({k: _Reads(v, _join(where, k), seen, tags) if isinstance(v, dict) else v
                          for k, v in d.items()})
        self.where, self.seen = where, seen
        if "w" in d:
            tag = 1.0e9 + len(tags)
            tags[tag] = (where, d)
            dict.__setitem__(self, "w", tag)

    def __getitem__(self, k):
        path = _join(self.where, k)
        self.seen.add(path)
        if k not in self:
            raise _Missing(path)
        return dict.__getitem__(self, k)

    def get(self, k, default=None):
        self.seen.add(_join(self.where, k))
        return dict.get(self, k, default)


def _walk(d, where=""):
    """(key path, key, value) of every entry, parents before their children, in file order."""
    for k, v in d.items():
        path = _join(where, k)
        yield path, k, v
        if isinstance(v, dict):
            yield from _walk(v, path)


def _hint(key, candidates):
    close = difflib.get_close_matches(str(key), [str(x) for x in candidates], n=1, cutoff=0.6)
    return f" (misspelled '{close[0]}'?)" if close else ""


def _cells(size, p):
    """Run the cells on a recording copy of p: (devices, keys read, w tags); _Missing if short."""
    from .ldo import Ldo     # here: ldo imports gapass.design, which imports this module lazily
    seen, tags = set(), {}
    return Ldo(size, _Reads(p, "", seen, tags)).devices(), seen, tags


def _misspelling(size, p, path):
    """The key beside a missing one that is its misspelling: a close name that, read under the
    missing name, lets the cells read all they need (so not a sibling they read as well)."""
    *up, key = path.split(".")
    for cand in difflib.get_close_matches(key, [str(k) for k in reduce(dict.get, up, p)], n=3, cutoff=0.6):
        q = copy.deepcopy(p)
        d = reduce(dict.get, up, q)
        d[key] = d.pop(cand)
        try:
            _cells(size, q)
        except _Missing:
            continue
        return f" (misspelled '{cand}'?)"
    return ""


def validate_design(size, table, spec, path):
    """Refuse design parameters (the content of design.yaml at `path`) for `size` that the cells
    cannot build: checked against spec (already validated), the cells themselves and the kit."""
    f, sizes = shown(path), spec["sizes"]
    known = ", ".join(sizes)
    if size not in sizes:
        raise SpecError(f"{shown(spec_path())}: unknown size '{size}'; known sizes: {known}")
    c = _Check(f"{f}: ")
    c.mapping(table, "")
    for k in table:
        if k not in sizes:
            c.fail(str(k), f"not a size of {shown(spec_path())} (known sizes: {known}){_hint(k, sizes)}")
    if size not in table:
        raise SpecError(f"{f}: {size}: no design parameters for this size yet "
                        f"(sizes with parameters: {', '.join(table)})")
    c = _Check(f"{f}: {size}: ")
    p = c.mapping(table[size], "")
    entries = list(_walk(p))
    for where, key, v in entries:
        if isinstance(v, dict):
            continue
        if not _is_num(v):
            c.fail(where, f"{v!r} is not a number")
        if key in COUNTS and (v < 1 or v != int(v)):
            c.fail(where, f"{v} is not a whole number of at least 1")
        if key in LENGTHS and v <= 0:
            c.fail(where, f"{v} um is not positive")

    # The cells are the one list of the keys they read: run them on a recording copy.
    try:
        devices, seen, tags = _cells(size, p)
    except _Missing as e:
        c.fail(e.args[0], f"missing key{_misspelling(size, p, e.args[0])}")
    for where, key, _v in entries:
        if where not in seen:
            parent = where.rpartition(".")[0]
            read = {s.rpartition(".")[2] for s in seen if s.rpartition(".")[0] == parent}
            c.fail(where, f"not a key the cells read{_hint(key, read)}")

    mins = kit_minimums(find_kit().klayout)
    for dev in devices:
        if dev.w not in tags:
            continue     # a width the cells computed: no parameter of design.yaml to name
        where, q = tags[dev.w]
        wmin, lmin = mins[dev.kind]
        ng = dev.ng if dev.kind in ("nmos", "pmos") else 1
        model = MODEL[dev.kind]
        if q["w"] / ng < wmin - EPS:
            per = f" over ng={ng} fingers is {q['w'] / ng:g} um a finger, which" if ng != 1 else ""
            c.fail(f"{where}.w", f"{q['w']:g} um{per} is below the kit's minimum {wmin:g} um for {model}")
        if "l" in q and q["l"] < lmin - EPS:
            c.fail(f"{where}.l", f"{q['l']:g} um is below the kit's minimum {lmin:g} um for {model}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gapass.validate", description=__doc__.split("\n")[0])
    ap.add_argument("--size", help="a size of spec.yaml (default: its default size)")
    a = ap.parse_args(argv)
    try:
        size = a.size or default_size()
        load_design(size)          # loads and checks spec.yaml first
    except (SpecError, KitError) as e:
        print(e, file=sys.stderr)
        return 1
    print(f"validate: {shown(spec_path())} and {shown(design_path())} ({size}) ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
