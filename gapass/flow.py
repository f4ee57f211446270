"""Small steps of the flow that the Makefile calls and that no leaf module owns."""
import argparse
import json
import sys
from pathlib import Path

from .design import SpecError
from .kit import KitError
from .ldo import Ldo
from .procs import write_whole


def netlist(size, outdir):
    """Write the schematic of record twice: ngspice (benches) and CDL (LVS)."""
    ldo = Ldo(size)
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{ldo.name}.spice").write_text(ldo.spice("ngspice"))
    (out / f"{ldo.name}.cdl").write_text(ldo.spice("cdl"))


def merge(out, inputs):
    figs = [f for p in inputs for f in json.loads(Path(p).read_text())]
    write_whole(out, json.dumps(figs, indent=1))


def main(argv=None):
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlist")
    n.add_argument("--size", required=True)
    n.add_argument("--outdir", required=True)
    m = sub.add_parser("merge")
    m.add_argument("--out", required=True)
    m.add_argument("inputs", nargs="+")
    t = sub.add_parser("top")
    t.add_argument("--size", required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "netlist":
            netlist(a.size, a.outdir)
        elif a.cmd == "merge":
            merge(a.out, a.inputs)
        elif a.cmd == "top":
            print(Ldo(a.size).name)
    except (SpecError, KitError) as e:     # a bad spec/design file or no kit: its one line, no traceback
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
