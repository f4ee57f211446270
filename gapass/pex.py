"""R+C extraction with Magic, flattened, into an ngspice netlist that the same benches run on; it
keeps the coupling capacitance.

Why two extractions joined: Magic's resistance path (`extresist`, then `ext2spice extresist on`)
adds each coupling capacitor to both nets' capacitance to substrate (resis/ResReadExt.c; Magic's
bug report "`extresist` converts coupling capacitance to substrate capacitance and can double-count
preserved coupling caps"), so its netlist keeps few net-to-net capacitors (17 of about 150 on
dll-2mA; the pass gates' 15 fF to VOUT became capacitance to ground). One Magic run therefore writes
  (a) the capacitance-only extraction (`extract all`, `ext2spice`, cthresh 0, no extresist): the
      reference, written in stable form as <top>.conly.spice, and
  (b) the extresist netlist (`extract do resistance`, `extresist`, `ext2spice extresist on`),
and gapass.pexjoin keeps (b)'s devices and resistors, drops (b)'s capacitors and puts each of
(a)'s capacitors on nodes of its nets in (b)'s network (pexjoin's docstring says where and why).
Not KLayout-PEX: it needs a Python 3.12 venv of its own and its Magic engine a newer Magic; its
2.5D engine would be a second extractor to keep in step with LVS and Magic's device extraction.
The join checks itself: every node of (b) belongs to a net of (a), no resistor joins two nets, and
(b)'s devices sit on the same nets as (a)'s. The joined network is written whole as
<top>.pexfull.spice; gapass.pexreduce makes from it the reduced view <top>.pex.spice that the
benches, Monte Carlo and the spec check run on (its docstring says what it keeps and why), and
gapass.pexcompare holds the two against each other (`make corners`).

Stable bytes, two measures. (1) gapass.pexjoin writes a canonical form: sub-nodes renamed from
coordinates and network structure, elements sorted by content and renumbered (its docstring).
That removes Magic's numbering, element order and capacitor direction, which change from run to
run. (2) It cannot remove what extresist computes differently: on a diffusion shared by several
devices (dll-2mA: nets a_13552_0 and a_19756_0) it puts a terminal node at one device's end or
another's, with resistor values a few 1e-4 apart, following the order of pointer-keyed tables,
i.e. heap addresses. So Magic runs in a process whose layout does not depend on the caller
(_run_magic): no address randomisation (`setarch -R`, where the host allows it: Docker's default
seccomp profile does not), a fresh working folder of fixed length, the GDS under a fixed name, a
fixed environment. With both, two extractions of one GDS give the same bytes; without (1), the
netlist would still follow Magic's numbering wherever (2) is not available.

Flattened because hierarchical extraction names subcircuits after the PCells (rhigh, ...) and
ngspice then fails on redefined .subckt. Magic writes .ext/.sim/.nodes into its working folder; they
are moved into a folder of its own under outdir, emptied at the start of every run; the netlists
are written to outdir only once joined, reduced and checked, the reduced one (make's target) last,
so a failed or stopped run leaves none (an earlier run's are deleted first)."""
import argparse
import platform
import shutil
import sys
import tempfile
from functools import lru_cache
from pathlib import Path

from . import procs
from .kit import find_kit
from .bench import spec_settings
from .design import SpecError, load_spec
from .pexjoin import JoinError, canonical, ext_coords, join
from .pexreduce import ReduceError, op_voltages, reduce_network

PINS = ("VIN", "VOUT", "VREF", "VSS")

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
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {conly}
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o {rc}
quit -noprompt
"""


class PexError(RuntimeError):
    pass


def outputs(top, outdir):
    """(joined full network, C-only netlist) paths that extract() writes; the reduced view, the
    one sign-off simulates, is reduced_output()."""
    outdir = Path(outdir).resolve()
    return outdir / f"{top}.pexfull.spice", outdir / f"{top}.conly.spice"


def reduced_output(top, outdir):
    return Path(outdir).resolve() / f"{top}.pex.spice"


def _check_pins(text, top, what):
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == top.lower():
            missing = [p for p in PINS if p not in t[2:]]
            if missing:
                raise PexError(f"{what}: extracted subckt lacks pins {missing} (has {t[2:]})")
            return
    raise PexError(f"{what} has no .subckt {top}")


GDS_NAME = "layout.gds"
# what Magic gets of the caller's environment (Tcl copies the environment onto the heap)
_ENV_KEEP = ("PATH", "PDK_ROOT", "PDK", "CAD_ROOT", "LD_LIBRARY_PATH", "TCL_LIBRARY", "TK_LIBRARY")


@lru_cache(maxsize=1)
def _setarch():
    """['setarch', <machine>, '-R'] if this host lets a process turn off address randomisation."""
    cmd = ["setarch", platform.machine(), "-R"]
    try:
        return cmd if procs.run([*cmd, "true"])[0] == 0 else []
    except OSError:
        return []


def _run_magic(kit, run, gds):
    """Run run/pex.tcl in a process whose memory layout does not depend on the caller: extresist
    places a net's terminal nodes (and so its resistor values) by the order of pointer-keyed
    tables, which follows heap addresses; those follow address randomisation, the lengths of the
    working folder and of the paths Magic reads, and the environment. So: no randomisation where
    the host allows it, a working folder of fixed length (a fresh one under /tmp; its files are
    moved into `run` afterwards), the GDS under a fixed name, and a fixed short environment.
    Returns (returncode, stdout, stderr)."""
    base = "/tmp" if Path("/tmp").is_dir() else None
    work = Path(tempfile.mkdtemp(prefix="gapass-pex-", dir=base))
    try:
        shutil.copyfile(gds, work / GDS_NAME)
        shutil.copyfile(run / "pex.tcl", work / "pex.tcl")
        env = {k: v for k, v in kit.env().items() if k in _ENV_KEEP}
        env.update(HOME=str(work), LC_ALL="C")
        cmd = [*_setarch(), "magic", "-dnull", "-noconsole", "-rcfile", kit.magicrc, "pex.tcl"]
        res = procs.run(cmd, cwd=work, env=env, text=True)
        for f in work.iterdir():
            if f.name != GDS_NAME:
                shutil.move(str(f), str(run / f.name))
        return res
    finally:
        shutil.rmtree(work, ignore_errors=True)


def extract(gds, top, outdir, size=None):
    """Extract gds into <outdir>/<top>.pexfull.spice (the joined R network with coupling
    capacitance), <outdir>/<top>.conly.spice (capacitance only) and <outdir>/<top>.pex.spice (the
    reduced view of the first, gapass.pexreduce, at the size's Imax); returns the reduced one."""
    kit = find_kit()
    final, conly_final = outputs(top, outdir)
    reduced_final = reduced_output(top, outdir)
    for f in (final, conly_final, reduced_final):
        f.unlink(missing_ok=True)      # an earlier run's netlists must not outlive a failed run
    try:
        spec = load_spec()
        size = size or next(s for s, v in spec["sizes"].items() if f"ldo_{s.replace('-', '_')}" == top)
        ss = spec_settings(spec)
        typical = {k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"}
        imax = spec["sizes"][size]["imax"]
    except (SpecError, KeyError, StopIteration) as e:
        raise PexError(f"no size for {top} in spec.yaml: {e}") from None
    run = procs.fresh_dir(final.parent / "magic", "pex.tcl", [gds])
    conly, rc = run / f"{top}.conly.raw.spice", run / f"{top}.rc.raw.spice"
    (run / "pex.tcl").write_text(SCRIPT.format(gds=GDS_NAME, top=top, conly=conly.name, rc=rc.name))
    rcode, so, se = _run_magic(kit, run, gds)
    (run / "magic.out").write_text(so + se)
    ext, res_ext = run / f"{top}.ext", run / f"{top}.res.ext"
    if rcode != 0 or not all(p.exists() for p in (conly, rc, ext, res_ext)):
        raise PexError(f"magic extraction of {gds} failed; see {run / 'magic.out'}")
    conly_text, rc_text = conly.read_text(), rc.read_text()
    _check_pins(rc_text, top, rc)
    coords, substrate = ext_coords(ext.read_text(), res_ext.read_text())
    try:
        ref = canonical(conly_text, top)
        joined = join(conly_text, rc_text, top, coords, substrate)
    except JoinError as e:
        raise PexError(f"joining {conly.name} and {rc.name}: {e}") from None
    _check_pins(joined, top, "the joined netlist")
    try:
        volts = op_voltages(joined, top, final.parent / "pexreduce", kit, typical, ss["supply"], imax)
        reduced, counts = reduce_network(joined, top, volts)
    except ReduceError as e:
        raise PexError(f"reducing the joined network: {e}") from None
    _check_pins(reduced, top, "the reduced netlist")
    try:
        procs.write_whole(conly_final, ref)
        procs.write_whole(final, joined)
        procs.write_whole(reduced_final, reduced)
    except BaseException:
        for f in (final, conly_final, reduced_final):
            f.unlink(missing_ok=True)
        raise
    f, r = counts["full"], counts["reduced"]
    print(f"pex: full network {f['R']} R, {f['C']} C, {f['devices']} devices; reduced view {r['R']} R, "
          f"{r['C']} C, {r['devices']} devices", file=sys.stderr)
    return reduced_final


def main(argv=None):
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(description="Magic R+C extraction (flattened) keeping coupling capacitance")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--outdir", required=True)
    ap.add_argument("--size", help="spec.yaml size (Imax of the reduction's operating point); default: from --top")
    a = ap.parse_args(argv)
    try:
        print(extract(a.gds, a.top, a.outdir, a.size))
    except PexError as e:
        print(f"pex: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
