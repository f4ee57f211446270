"""The command line: corners by name from spec.yaml, the schematic of record when no netlist is
given, figures as a JSON list, a failed deck reported as a figure without value."""
import json

from gapass import bench
from gapass.design import load_spec

SPEC = load_spec()


def test_cli_writes_figures_for_named_corners(tmp_path):
    out = tmp_path / "figures.json"
    corners = list(SPEC["ci_corners"])[:2]
    rc = bench.main(["--corner", corners[0], "--corner", corners[1], "--jobs", "2", "--strict",
                     "--view", "schematic", "--out", str(out)])
    assert rc == 0
    figs = json.loads(out.read_text())
    assert {f["corner"] for f in figs} == set(corners)
    assert all(set(f) >= {"name", "value", "unit", "corner", "view"} for f in figs)
    want = {n for r in SPEC["rows"] for n in r["figures"]}
    for c in corners:
        assert want <= {f["name"] for f in figs if f["corner"] == c and f["value"] is not None}
    # the DC/AC benches of a library set run in one process with its own folder and .spiceinit;
    # each corner's results in <batch>/<corner>/<bench>/, transient decks one folder each
    batches = list((tmp_path / "bench" / "schematic" / "_batch").iterdir())
    assert batches and all((b / ".spiceinit").exists() for b in batches)
    assert any((b / corners[0] / "op" / "op_noload.txt").exists() for b in batches)
    assert (tmp_path / "bench" / "schematic" / corners[0] / "step" / ".spiceinit").exists()


def test_cli_refuses_an_unknown_corner(tmp_path, capsys):
    try:
        bench.main(["--corner", "no_such_corner", "--out", str(tmp_path / "f.json")])
    except SystemExit as e:
        assert e.code != 0
    else:
        raise AssertionError("an unknown corner was accepted")
    assert "ci_corners" in capsys.readouterr().err


def test_a_failing_deck_gives_figures_without_value(tmp_path):
    net = tmp_path / "bad.sp"
    net.write_text(".subckt bad VIN VOUT VREF VSS\nXM1 VOUT g VIN VIN no_such_model w=1u l=1u\n.ends bad\n")
    c = {k: v for k, v in SPEC["ci_corners"]["typical"].items() if k != "why"}
    imax = next(s["imax"] for s in SPEC["sizes"].values() if s.get("default"))
    figs = bench.run_benches(net, "bad", "typical", c, imax, "schematic", tmp_path / "run")
    assert figs and all(f["value"] is None and f.get("error") for f in figs)
    assert {f["name"] for f in figs} >= {n for r in SPEC["rows"] for n in r["figures"]}
