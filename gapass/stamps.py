"""Profile stamps: where an ngspice process spends its CPU, analysis by analysis (`make perf`).

Only gapass.perf asks for this (a unit spec with `profile: true`, gapass.runner), and only in the
decks it writes into its own work folder: `instrument` rewrites the .control section of such a
deck, and nothing else in gapass writes these lines, so the figures of normal runs do not change.

What the instrumented deck does, around every analysis line (op, dc, ac, tran, noise) and every
`reset` (Monte Carlo: the circuit rebuilt with new mismatch draws):

    shell <folder>/stamp.sh b.<n>.<kind>
    rusage time actime trantime >> stamps.txt
    <the analysis line>
    rusage time actime trantime >> stamps.txt
    shell <folder>/stamp.sh e.<n>

plus `shell stamp.sh start` as the first line of .control and `shell stamp.sh end` as its last.
stamp.sh walks up from itself to the ngspice process and appends `<label> <wall s> <utime> <stime>`
of that process (clock ticks, /proc/<pid>/stat) to stamps.txt in the run folder. A stamp straight
from the control line (`shell echo $(date ...)`) does not work: ngspice reads `$(date` as one of
its own variables ("Error: (date: no such variable.") before the shell sees the line.

How the CPU of one process is split (core-seconds; `read`):
- parse and load: its CPU at `start` (process start, .spiceinit and OSDI, netlist parse and
  subcircuit expansion, circuit built), plus every `reset` interval (Monte Carlo redraws).
- an `op` interval is operating point.
- an `ac` or `tran` interval is split by ngspice's own statistics, read before and after it:
  `time` (total analysis time) and `actime` / `trantime` (the sweep alone, after its operating
  point). These are wall-clock in ngspice 45 (two processes pinned to one core read twice their
  user CPU; December 2026), so they set the fraction, and the CPU interval is split by it:
  operating point (gmin stepping, from zero: .option noopiter) = (d time - d actime) / d time.
  A transient with `uic` solves no operating point and reads all sweep.
- a `dc` sweep's first point is its operating point (ngspice solves it from zero as an .op does,
  the later points start from the previous one), and ngspice keeps no DC-sweep statistic: in the
  profile's copy a one-point sweep at the same start value (`dc <src> <start> <start> <step>`)
  runs just before it and is stamped of its own (kind `dcop`). Its CPU is that sweep's operating
  point, the rest of the sweep's interval is the sweep. The one-point probe is work a normal run
  does not do: it is reported apart (`probe`) and left out of every category and total.
- `noise` intervals (no bench runs one today) are counted whole as noise.
- the rest, `end` minus `start` minus every interval, is control-language work (alter, let, meas,
  wrdata, print) and the stamps' own cost to ngspice (a spawn per stamp).
Not counted: the process's exit after `end`.

Resolution: /proc counts CPU in clock ticks (10 ms); a category's sum over many intervals is good
to far better than that, a single short interval is not.
"""
import os
import re
from pathlib import Path

ANALYSES = ("op", "dc", "ac", "tran", "noise")
STAMPED = ANALYSES + ("reset",)
STAMPS = "stamps.txt"
SCRIPT_NAME = "stamp.sh"
# one line of ngspice's `rusage time actime trantime`
_STAT = {"time": re.compile(r"^Total analysis time \(seconds\) = (\S+)"),
         "actime": re.compile(r"^AC analysis time = (\S+)"),
         "trantime": re.compile(r"^Transient analysis time = (\S+)")}
RUSAGE = f"rusage time actime trantime >> {STAMPS}"

SCRIPT = f"""#!/bin/sh
# gapass profile stamp (gapass/stamps.py): append "LABEL <wall s> <utime> <stime>" of the ngspice
# process that ran this (clock ticks, /proc/<pid>/stat) to {STAMPS} in the current folder.
label=$1
pid=$PPID
while :; do
    read -r stat < /proc/$pid/stat || exit 1
    set -- $stat
    [ "$2" = "(ngspice)" ] && break
    pid=$4
    [ "$pid" -gt 1 ] || {{ echo "stamp: no ngspice process above $$" >&2; exit 1; }}
done
echo "$label $(date +%s.%N) ${{14}} ${{15}}" >> {STAMPS}
"""

# categories of ngspice CPU, in the order tables print them
CATEGORIES = ("parse_load", "op", "dc", "ac", "tran", "noise", "control")


class StampError(RuntimeError):
    """The stamps of a profiled run cannot be read."""


def write_script(folder):
    """stamp.sh in the run folder (executable); returns its absolute path."""
    p = Path(folder).resolve() / SCRIPT_NAME
    p.write_text(SCRIPT)
    p.chmod(0o755)
    return p


def _stamp(script, label, indent=""):
    return f"{indent}shell {script} {label}"


def instrument(deck, script):
    """The deck text with stamps around every analysis and reset of its .control section (see the
    module docstring). Raises StampError when the deck has no .control section."""
    out, n, inside, seen = [], 0, False, False
    for line in deck.split("\n"):
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            inside = seen = True
            out += [line, _stamp(script, "start")]
            continue
        if word == ".endc" and inside:
            inside = False
            out += [_stamp(script, "end"), line]
            continue
        if not inside or word not in STAMPED:
            out.append(line)
            continue
        indent = line[:len(line) - len(line.lstrip())]
        if word == "dc":
            n += 1
            out += _probe(line, n, script, indent)
        n += 1
        out += [_stamp(script, f"b.{n}.{word}", indent), indent + RUSAGE, line, indent + RUSAGE,
                _stamp(script, f"e.{n}", indent)]
    if not seen:
        raise StampError("the deck has no .control section to stamp")
    return "\n".join(out)


def _probe(line, n, script, indent):
    """A one-point dc sweep at the sweep's start value, stamped (kind dcop)."""
    w = line.split()
    if len(w) < 5:
        raise StampError(f"cannot read the dc sweep `{line.strip()}`")
    probe = f"{indent}dc {w[1]} {w[2]} {w[2]} {w[4]}"
    return [_stamp(script, f"b.{n}.dcop", indent), indent + RUSAGE, probe, indent + RUSAGE,
            _stamp(script, f"e.{n}", indent)]


def _parse_lines(text, where):
    """[(label, wall, cpu ticks)] and [{stat: value}] in file order, as ('stamp', ...) / ('stat', ...)."""
    items = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s:
            continue
        for key, rx in _STAT.items():
            m = rx.match(s)
            if m:
                try:
                    items.append(("stat", key, float(m.group(1))))
                except ValueError:
                    raise StampError(f"{where}: unreadable statistic line `{s}`") from None
                break
        else:
            w = s.split()
            if len(w) != 4:
                raise StampError(f"{where}: unreadable line `{s}`")
            try:
                items.append(("stamp", w[0], float(w[1]), int(w[2]) + int(w[3])))
            except ValueError:
                raise StampError(f"{where}: unreadable stamp `{s}`") from None
    return items


def read(folder, clk_tck=None):
    """Core-seconds of the profiled ngspice process that ran in `folder`, per category
    (CATEGORIES), plus `probe` (the one-point dc sweeps, not part of a normal run), `reset`
    (the part of parse_load spent in Monte Carlo resets), `op_of` (op split by the analysis that
    solved it: op, dc, ac, tran), `wall`
    (start to end) and `analyses` (how many were stamped). Raises StampError, naming the file,
    on anything it cannot read."""
    clk = float(clk_tck or os.sysconf("SC_CLK_TCK"))
    path = Path(folder) / STAMPS
    if not path.is_file():
        raise StampError(f"{path} was not written")
    items = _parse_lines(path.read_text(), path)
    stamps = [i for i in items if i[0] == "stamp"]
    if not stamps or stamps[0][1] != "start":
        raise StampError(f"{path}: no `start` stamp first")
    if stamps[-1][1] != "end":
        raise StampError(f"{path}: no `end` stamp last (ngspice stopped before the end of .control)")
    start, end = stamps[0], stamps[-1]
    out = dict.fromkeys(CATEGORIES, 0.0)
    out.update(probe=0.0, reset=0.0, analyses=0, op_of=dict.fromkeys(("op", "dc", "ac", "tran"), 0.0))
    out["parse_load"] = start[3] / clk
    inside = 0.0
    pending_probe = None
    first = next(i for i, x in enumerate(items) if x[0] == "stamp")
    last = max(i for i, x in enumerate(items) if x[0] == "stamp")
    body = items[first + 1:last]
    i = 0
    while i < len(body):
        head = body[i]
        if head[0] != "stamp" or not head[1].startswith("b."):
            raise StampError(f"{path}: expected a `b.` stamp, read {' '.join(map(str, head[1:3]))}")
        parts = head[1].split(".")
        if len(parts) != 3:
            raise StampError(f"{path}: unreadable label {head[1]}")
        n, kind = parts[1], parts[2]
        block = body[i + 1:i + 8]
        if (len(block) != 7 or [b[0] for b in block] != ["stat"] * 6 + ["stamp"]
                or block[6][1] != f"e.{n}"):
            raise StampError(f"{path}: stamp {head[1]} has no matching statistics and `e.{n}`")
        before = {b[1]: b[2] for b in block[0:3]}
        after = {b[1]: b[2] for b in block[3:6]}
        if set(before) != set(_STAT) or set(after) != set(_STAT):
            raise StampError(f"{path}: stamp {head[1]}: statistics incomplete")
        cpu = max(0.0, (block[6][3] - head[3]) / clk)
        inside += cpu
        i += 8
        if kind == "dcop":
            out["probe"] += cpu
            pending_probe = cpu
            continue
        out["analyses"] += 1
        if kind == "reset":
            out["parse_load"] += cpu
            out["reset"] += cpu
        elif kind == "op":
            out["op"] += cpu
            out["op_of"]["op"] += cpu
        elif kind == "dc":
            if pending_probe is None:
                raise StampError(f"{path}: dc sweep {n} without its one-point probe before it")
            own = min(pending_probe, cpu)
            out["op"] += own
            out["op_of"]["dc"] += own
            out["dc"] += cpu - own
        elif kind in ("ac", "tran"):
            total = after["time"] - before["time"]
            key = "actime" if kind == "ac" else "trantime"
            sweep = after[key] - before[key]
            frac_op = min(1.0, max(0.0, (total - sweep) / total)) if total > 0 else 0.0
            out["op"] += cpu * frac_op
            out["op_of"][kind] += cpu * frac_op
            out[kind] += cpu * (1.0 - frac_op)
        elif kind == "noise":
            out["noise"] += cpu
        else:
            raise StampError(f"{path}: unknown kind {kind} in {head[1]}")
        pending_probe = None
    out["control"] = max(0.0, (end[3] - start[3]) / clk - inside)
    out["wall"] = end[2] - start[2]
    return out
