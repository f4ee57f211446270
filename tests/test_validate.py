"""spec.yaml and design.yaml are checked before any tool runs: each faulty file below is the real
one with one key changed (written into tmp_path, pointed at by GAPASS_DESIGN / GAPASS_SPEC), and
each is refused with one line naming the file, the size and the key path."""
import os
import shutil
import subprocess
import sys

import pytest
import yaml

from gapass.design import ROOT, SpecError, load_design, load_spec
from gapass.validate import _cells, validate_design

SIZE = "dll-2mA"
PY = sys.executable


def real(name):
    return yaml.safe_load((ROOT / name).read_text())


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def design_with(tmp_path, monkeypatch, change):
    """The real design.yaml with change(parameters of SIZE) applied, in force through GAPASS_DESIGN."""
    data = real("design.yaml")
    change(data[SIZE])
    path = write(tmp_path, "design.yaml", data)
    monkeypatch.setenv("GAPASS_DESIGN", str(path))
    return path     # a file outside the repository is named by its full path


def spec_with(tmp_path, monkeypatch, change):
    data = real("spec.yaml")
    change(data)
    path = write(tmp_path, "spec.yaml", data)
    monkeypatch.setenv("GAPASS_SPEC", str(path))
    return path


def refused(size=SIZE):
    with pytest.raises(SpecError) as e:
        load_design(size)
    msg = str(e.value)
    assert "\n" not in msg
    return msg


def set_key(path, value):
    def change(d):
        *up, last = path.split(".")
        for k in up:
            d = d[k]
        if value is DELETE:
            del d[last]
        else:
            d[last] = value
    return change


DELETE = object()


def test_real_files_pass():
    load_design(SIZE)
    assert "rows" in load_spec()


@pytest.mark.parametrize("key,value,expect", [
    ("ea.tail.l", DELETE, "ea.tail.l: missing key"),
    ("pass_unit.w", "ten", "pass_unit.w: 'ten' is not a number"),
    ("bias.k", True, "bias.k: True is not a number"),
    ("n_pass", 0, "n_pass: 0 is not a whole number of at least 1"),
    ("ea.tail.m", -4, "ea.tail.m: -4 is not a whole number"),
    ("divider.n_top", 2.5, "divider.n_top: 2.5 is not a whole number"),
    ("divider.segment.w", -1.5, "divider.segment.w: -1.5 um is not positive"),
    ("cc.l", 0, "cc.l: 0 um is not positive"),
])
def test_bad_value_is_refused(tmp_path, monkeypatch, key, value, expect):
    path = design_with(tmp_path, monkeypatch, set_key(key, value))
    assert refused().startswith(f"{path}: {SIZE}: {expect}")


# Just below the kit's minimum fails, exactly at it passes (values: the kit's sg13g2_tech.json).
@pytest.mark.parametrize("key,below,at,model", [
    ("ea.tail.w", 0.149, 0.15, "sg13_lv_nmos"),
    ("ea.tail.l", 0.129, 0.13, "sg13_lv_nmos"),
    ("bias.startup.w", 0.145, 0.15, "sg13_lv_pmos"),
    ("pass_unit.w", 0.295, 0.3, "sg13_lv_pmos"),       # ng=2: the minimum holds per finger
    ("divider.segment.w", 0.495, 0.5, "rhigh"),
    ("rz.l", 0.955, 0.96, "rhigh"),
    ("cout.w", 1.135, 1.14, "cap_cmim"),
])
def test_kit_minimum(tmp_path, monkeypatch, key, below, at, model):
    path = design_with(tmp_path, monkeypatch, set_key(key, below))
    msg = refused()
    assert msg.startswith(f"{path}: {SIZE}: {key}: {below:g} um")
    assert msg.endswith(f"below the kit's minimum {at / (2 if key == 'pass_unit.w' else 1):g} um for {model}")
    design_with(tmp_path, monkeypatch, set_key(key, at))
    load_design(SIZE)


def test_every_sized_parameter_set_meets_a_device():
    """Each w/l set of the real design reaches a device unchanged, so each gets the kit's check."""
    devices, _seen, tags = _cells(SIZE, real("design.yaml")[SIZE])
    assert {tags[d.w][0] for d in devices if d.w in tags} == {where for where, _q in tags.values()}


def test_unparsable_yaml(tmp_path, monkeypatch):
    path = tmp_path / "design.yaml"
    path.write_text("dll-2mA:\n  n_pass: [20\n")
    monkeypatch.setenv("GAPASS_DESIGN", str(path))
    assert refused().startswith(f"{path}: not valid YAML at line")


def test_example_line():
    """The repository's own file is named as design.yaml."""
    table = real("design.yaml")
    table[SIZE]["ea"]["tail"]["w"] = 0.1
    with pytest.raises(SpecError) as e:
        validate_design(SIZE, table, load_spec(), ROOT / "design.yaml")
    assert str(e.value) == \
        "design.yaml: dll-2mA: ea.tail.w: 0.1 um is below the kit's minimum 0.15 um for sg13_lv_nmos"


@pytest.mark.parametrize("change,expect", [
    (lambda p: p["ea"]["tail"].update(mm=4), "ea.tail.mm: not a key the cells read (misspelled 'm'?)"),
    (lambda p: p["pass_unit"].update(nf=2), "pass_unit.nf: not a key the cells read"),
    (lambda p: p.update(n_pas=p.pop("n_pass")), "n_pass: missing key (misspelled 'n_pas'?)"),
    (lambda p: p["bias"].update(nerf=p["bias"].pop("nref")), "bias.nref: missing key (misspelled 'nerf'?)"),
])
def test_misspelled_key(tmp_path, monkeypatch, change, expect):
    path = design_with(tmp_path, monkeypatch, change)
    assert refused() == f"{path}: {SIZE}: {expect}"


def test_unknown_size_lists_the_known_ones():
    assert refused("x") == "spec.yaml: unknown size 'x'; known sizes: dll-2mA, pibank-5mA, clocktree-10mA"


def test_size_without_parameters():
    msg = refused("pibank-5mA")
    assert msg.startswith("design.yaml: pibank-5mA: no design parameters")


def test_design_size_not_in_spec(tmp_path, monkeypatch):
    data = real("design.yaml")
    data["dll-2ma"] = data[SIZE]
    path = write(tmp_path, "design.yaml", data)
    monkeypatch.setenv("GAPASS_DESIGN", str(path))
    assert refused().startswith(f"{path}: dll-2ma: not a size of spec.yaml")


@pytest.mark.parametrize("change,expect", [
    (lambda s: s["corner_table"]["mos"].append("mos_xx"),
     "corner_table.mos: 'mos_xx' is not a section of the kit's cornerMOSlv.lib"),
    (lambda s: s["ci_corners"]["typical"].update(res="res_xx"),
     "ci_corners.typical.res: 'res_xx' is not a section of the kit's cornerRES.lib"),
    (lambda s: s["ci_corners"]["iq_worst"].update(mos="mos_ss_mismatch"),   # in the kit, not the table
     "ci_corners.iq_worst.mos: 'mos_ss_mismatch' is not in corner_table.mos"),
    (lambda s: s["ci_corners"]["typical"].update(temp_c=85),
     "ci_corners.typical.temp_c: 85 is not in corner_table.temp_c (-40, 27, 125)"),
    (lambda s: s["supply"].pop("vref"), "supply.vref: missing key"),
    (lambda s: s["supply"].update(vin_nom="1.2 V"), "supply.vin_nom: '1.2 V' is not a number"),
    (lambda s: s["supply"].update(vin_min=1.25), "supply: vin_min < vin_nom < vin_max does not hold"),
    (lambda s: s["dropout"].update(fall_pct=0), "dropout.fall_pct: 0 is not positive"),
    (lambda s: s["rows"][2].update(kind="below"), "rows[iq].kind: 'below' is not one of window, max, min"),
    (lambda s: s["rows"][2].update(unit="nA"), "rows[iq].unit: 'nA' is not a key of units"),
    (lambda s: s["rows"][0].update(limit=0.9), "rows[vout].limit: a window limit is"),
    (lambda s: s["rows"][1].update(limit={"max": 200}), "rows[dropout].limit: {'max': 200} is not a number"),
    (lambda s: s["rows"][1].pop("limit"), "rows[dropout].limit: missing key"),
    (lambda s: s["rows"][1].update(limit_max=400), "rows[dropout].limit_max: not a key of a row (a row has one limit"),
    (lambda s: s["rows"][1].update(binding="yes"), "rows[dropout].binding: 'yes' is not true or false"),
    (lambda s: s["rows"][1].pop("figures"), "rows[dropout].figures: missing key"),
    (lambda s: s["sizes"]["pibank-5mA"].update(imax=0), "sizes.pibank-5mA.imax: 0 is not positive"),
    (lambda s: next(r for r in s["rows"] if r["name"] == "damping").update(source="ours"),
     "rows[damping].source: 'ours' is not one of own (or absent)"),
    (lambda s: s["deliverables"][0].update(kind="gadget"), "deliverables[size].kind: 'gadget' is not one of"),
    (lambda s: s["deliverables"][0].update(built=["dll-20mA"]), "deliverables[size].built: a size item is built"),
    (lambda s: s["deliverables"].append(dict(s["deliverables"][1])), "deliverables[cell_pass_unit]: the id is given twice"),
    (lambda s: s["sizes"]["pibank-5mA"].update(default=True), "sizes: exactly one size must be the default"),
    (lambda s: s.pop("current_density"), "current_density: missing key"),
    (lambda s: s["current_density"]["derating"].update(factor=0.6),
     "current_density.derating.factor: 0.6 is not Black's factor 0.500 (n = 2, Ea = 0.9 eV, 105 C to "
     "the hottest corner_table.temp_c 125 C)"),
    (lambda s: s["current_density"].update(quoted_at_c=125), "current_density.derating.factor: 0.5 is not Black's factor 1.000"),
    (lambda s: s["current_density"]["derating"].update(reason=""), "current_density.derating.reason: must say why"),
    (lambda s: s["current_density"]["metals"].update(Metal9={"ma_per_um": 2.0}),
     "current_density.metals.Metal9: not a layer of gapass/cells/draw.py LAYERS"),
    (lambda s: s["current_density"]["metals"]["Metal1"].pop("narrow_ma"), "current_density.metals.Metal1.narrow_ma: missing key"),
    (lambda s: s["current_density"]["metals"]["Metal2"].update(w_min_um=0.3),
     "current_density.metals.Metal2: w_min_um 0.3 is not below w_wide_um 0.3"),
    (lambda s: s["current_density"]["cuts_ma"].update(Via1=0), "current_density.cuts_ma.Via1: 0 is not positive"),
    (lambda s: s["current_density"]["cuts_ma"].update(Via5=0.4),
     "current_density.cuts_ma.Via5: not a layer of gapass/cells/draw.py LAYERS (misspelled"),
])
def test_bad_spec_is_refused(tmp_path, monkeypatch, change, expect):
    path = spec_with(tmp_path, monkeypatch, change)
    msg = refused()
    assert msg.startswith(f"{path}: {expect}"), msg


def test_unknown_spec_sections_and_optional_keys_pass(tmp_path, monkeypatch):
    def change(s):
        s["mc"] = {"runs": 200, "seed": 1}
        s["ci_corners"]["cold_low"] = {"mos": "mos_ss", "res": "res_typ", "cap": "cap_typ",
                                       "temp_c": -40, "vin": 1.08, "why": "a later addition"}
        s["rows"].append({"name": "noise", "figures": ["noise_rms"], "kind": "max", "unit": "uA",
                          "limit": 1, "binding": False})
    spec_with(tmp_path, monkeypatch, change)
    load_design(SIZE)


def test_cli_ok_and_refusal(tmp_path):
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run([PY, "-m", "gapass.validate", "--size", SIZE], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0 and r.stdout == f"validate: spec.yaml and design.yaml ({SIZE}) ok\n"
    data = real("design.yaml")
    data[SIZE]["ea"]["tail"]["w"] = 0.1
    env["GAPASS_DESIGN"] = str(write(tmp_path, "design.yaml", data))
    for cmd in (["gapass.validate", "--size", SIZE], ["gapass.flow", "top", "--size", SIZE],
                ["gapass.layout", "--size", SIZE, "--out", str(tmp_path / "x.gds")]):
        r = subprocess.run([PY, "-m", *cmd], cwd=ROOT, env=env, capture_output=True, text=True)
        assert r.returncode == 1, cmd
        assert r.stdout == "" and "Traceback" not in r.stderr, cmd
        assert r.stderr.strip().endswith("ea.tail.w: 0.1 um is below the kit's minimum 0.15 um for sg13_lv_nmos")
        assert r.stderr.count("\n") == 1, cmd
    assert not (tmp_path / "x.gds").exists()


def test_make_validate_refuses_a_bad_design(tmp_path):
    data = real("design.yaml")
    data[SIZE]["divider"]["segment"]["w"] = 0.4
    env = dict(os.environ, GAPASS_DESIGN=str(write(tmp_path, "design.yaml", data)))
    b = tmp_path / "b"
    r = subprocess.run(["make", "-C", str(ROOT), "validate", f"SIZE={SIZE}", f"B={b}"], env=env,
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode != 0
    line = f"design.yaml: {SIZE}: divider.segment.w: 0.4 um is below the kit's minimum 0.5 um for rhigh"
    assert any(l.endswith(line) for l in r.stderr.splitlines()), out
    assert "Traceback" not in out
    assert not b.exists()        # nothing ran, nothing was written
    del env["GAPASS_DESIGN"]     # the real files: the step passes (it runs before every build step)
    r = subprocess.run(["make", "-C", str(ROOT), "validate", f"SIZE={SIZE}", f"B={b}"], env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0 and f"({SIZE}) ok" in r.stdout + r.stderr, r.stdout + r.stderr


def test_make_refuses_a_path_with_a_space(tmp_path):
    d = tmp_path / "a b"
    d.mkdir()
    shutil.copy(ROOT / "Makefile", d / "Makefile")
    r = subprocess.run(["make", "-C", str(d), "validate", f"B={tmp_path / 'b'}"],
                       capture_output=True, text=True, timeout=30)
    assert r.returncode != 0
    assert "space" in r.stdout + r.stderr
    assert sorted(p.name for p in d.iterdir()) == ["Makefile"]     # no venv, no build: nothing ran
    assert not (tmp_path / "b").exists()
