"""R+C extraction with Magic, flattened, into an ngspice netlist that the same benches run on.

Flattened because hierarchical extraction names subcircuits after the PCells (rhigh, ...) and
ngspice then fails on redefined .subckt. Magic writes .ext/.sim/.nodes into its working folder, so
it runs in a folder of its own under outdir, emptied at the start of every run; the netlist is
written there and moved to outdir only once checked, so a failed or stopped run leaves none."""
import argparse
import os
import re
import sys
from pathlib import Path

from . import procs
from .kit import find_kit

SCRIPT = """\
gds read {gds}
load {top}
select top cell
flatten {top}_flat
load {top}_flat
cellname delete {top}
cellname rename {top}_flat {top}
select top cell
port makeall
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


class PexError(RuntimeError):
    pass


def extract(gds, top, outdir):
    kit = find_kit()
    outdir = Path(outdir).resolve()
    final = outdir / f"{top}.pex.spice"
    final.unlink(missing_ok=True)      # an earlier run's netlist must not outlive a failed run
    run = procs.fresh_dir(outdir / "magic", "pex.tcl", [gds])
    out = run / final.name
    (run / "pex.tcl").write_text(SCRIPT.format(gds=Path(gds).resolve(), top=top, out=out))
    rc, so, se = procs.run(["magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc, "pex.tcl"],
                           cwd=run, env=kit.env(), text=True)
    (run / "magic.out").write_text(so + se)
    if rc != 0 or not out.exists():
        raise PexError(f"magic extraction of {gds} failed; see {run / 'magic.out'}")
    text = out.read_text()
    m = re.search(rf"^\.subckt[ \t]+{re.escape(top)}\b([^\n]*)$", text, re.M | re.I)
    if not m:
        raise PexError(f"{out} has no .subckt {top}")
    pins = m.group(1).split()
    missing = [p for p in ("VIN", "VOUT", "VREF", "VSS") if p not in pins]
    if missing:
        raise PexError(f"{out}: extracted subckt lacks pins {missing} (has {pins})")
    os.replace(out, final)
    return final


def main(argv=None):
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(description="Magic R+C extraction (flattened)")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--outdir", required=True)
    a = ap.parse_args(argv)
    try:
        print(extract(a.gds, a.top, a.outdir))
    except PexError as e:
        print(f"pex: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
