"""The reduced extracted view: the joined R+C network (gapass.pexjoin) made small enough to simulate
at every corner, keeping what moves a figure.

Why: the full network of dll-2mA holds 2366 resistors, 1331 capacitors and 150 device fingers, and
one DC/AC corner of it took 6x the schematic's time. A DC/AC batch at typical, one process
(December 2026, gapass.runner's deck, analyses timed with shell stamps): schematic 6.6 s, full
network 38.2 s; the same network with every net shorted to one node 15.1 s; shorted and its
parallel fingers as one instance each 5.4 s. So the device instances cost as much as the
resistors: both are reduced, in three steps, each with its reason.

1. Nodes that sit at one potential are merged. The full network's operating point at the typical
   corner, VIN nominal, no load and Imax (one ngspice run, `op_voltages`), gives every node's
   voltage. Two nodes of one net joined by a resistor are merged (the resistor shorted) when the
   merged group's voltages lie within V_MERGE of each other at both loads and the resistors it
   shorts sum to at most R_MERGE. Shorting a resistor moves node voltages by about the voltage it
   had across it, and the EA's input side passes such a shift to VOUT with the divider's gain:
   at 20 uV VOUT moved 65 uV, at 5 uV 4 uV (dll-2mA, typical, December 2026), against the VOUT
   row's 0.1 mV digits. So the load path's straps and vias, where Imax makes mV, and the Kelvin
   sense line, which carries the divider's current, stay. R_MERGE is for the nets that carry no
   DC current, the pass gate and the Miller nets among them: their resistance acts with the gate
   capacitance (the pass gate's poly, some 100 ohm into a few pF, is a pole near 1 GHz and moved
   the phase margin 0.23 deg when merged); at 10 ohm the phase margin moved 0.016 deg.
2. Inner nodes are eliminated exactly. A node that is no device terminal and no pin is removed by
   star-mesh elimination (its resistors replaced by the conductances g_i g_j / sum g between its
   neighbours: exact at DC) when that does not add resistors (fill-in at most the resistors it
   removes), and its capacitors go to its neighbours in proportion to their conductance (TICER's
   rule: exact to first order in the node's time constant, here below a picosecond).
3. Parallel fingers become one instance. MOS fingers whose four terminals land on the same nodes,
   with the same model and parameters (drain and source, and their areas, read in one order), are
   one instance with m = their count: k identical devices in parallel are the same circuit as one
   with m = k, and the kit's mismatch draws delvto with sigma / sqrt(m w l), the spread of k
   independent fingers' sum. Dummies (drain and source on one net, so no current and no gain:
   only capacitance) are grouped by the nets of their terminals rather than the nodes, and each
   group sits on its first finger's nodes: their capacitance moves at most across their own
   net's resistance.

Measured on dll-2mA (December 2026, the build of the commit that added this): 2366 R, 1331 C,
150 device instances in, 585 R, 503 C, 92 instances out (the schematic has 92); one DC/AC corner
at typical 11.8 s against 38.2 s for the full network and 6.6 s for the schematic.

The figures of the reduced view are held against the full network's by gapass.pexcompare (at
typical and at each row's worst corner), in `make corners` and in tests/test_pexreduce.py.
"""
import math
from collections import defaultdict
from pathlib import Path

from . import procs
from .pexjoin import _SUFFIX, fmt_cap, natural
from .spicetext import BenchError, dut_nodes, read_subckt, spice_number

V_MERGE = 5e-6         # V: widest voltage span of a merged group, at no load and at Imax
R_MERGE = 10.0         # ohm: most resistance a merged group may short
MOS_PARAMS_SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ReduceError(RuntimeError):
    pass


class _Groups:
    """Union-find over nodes, each group with its voltage span per load and its shorted resistance."""

    def __init__(self, volts):
        self.parent, self.volts = {}, volts
        self.lo, self.hi, self.r = {}, {}, {}

    def find(self, a):
        if a not in self.parent:
            self.parent[a] = a
            v = self.volts[a]
            self.lo[a], self.hi[a], self.r[a] = list(v), list(v), 0.0
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def try_union(self, a, b, r, v_merge, r_merge):
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return True
        lo = [min(x, y) for x, y in zip(self.lo[ra], self.lo[rb])]
        hi = [max(x, y) for x, y in zip(self.hi[ra], self.hi[rb])]
        rs = self.r[ra] + self.r[rb] + r
        if max(h - l for h, l in zip(hi, lo)) > v_merge or rs > r_merge:
            return False
        self.parent[rb] = ra
        self.lo[ra], self.hi[ra], self.r[ra] = lo, hi, rs
        return True


def _mos_key(e, name):
    """(key, params) of a MOS finger: its nodes and parameters read with drain and source in name
    order (the areas swapped with them), m left out."""
    d, g, s, b = (name(n) for n in e.nodes)
    ps = {}
    for t in e.toks[1 + len(e.node_idx) + 1:]:
        k, _, v = t.partition("=")
        ps[k.lower()] = v
    m = ps.pop("m", "1")
    if natural(s) < natural(d):
        d, s = s, d
        ps = {MOS_PARAMS_SWAP.get(k, k): v for k, v in ps.items()}
    return (e.model, d, g, s, b, tuple(sorted(ps.items()))), spice_number(m)


def reduce_network(text, top, volts, v_merge=V_MERGE, r_merge=R_MERGE):
    """(reduced netlist text, counts) of the joined netlist `text`; volts: node -> [V at each load]
    of the full network's operating point (every node of a resistor must have one)."""
    try:
        sub = read_subckt(text, top)
    except BenchError as e:
        raise ReduceError(str(e)) from None
    pins = set(sub.pins)
    res, caps, devices = [], [], []
    for e in sub.devices():
        if e.kind == "r" and e.is_plain_r():
            v = spice_number(e.toks[3][2:] if e.toks[3].lower().startswith("r=") else e.toks[3])
            if not v or v <= 0:
                raise ReduceError(f"resistor without a positive value: {e.line()}")
            res.append((e.nodes[0], e.nodes[1], v))
        elif e.kind == "c":
            v = spice_number(e.toks[3]) if len(e.toks) > 3 else None
            if v is None:
                raise ReduceError(f"capacitor without a value: {e.line()}")
            caps.append((e.nodes[0], e.nodes[1], v))
        elif e.kind == "x":
            devices.append(e)
        else:
            raise ReduceError(f"element the reduction does not know: {e.line()}")
    counts = {"full": {"R": len(res), "C": len(caps), "devices": len(devices)}}
    missing = sorted({n for a, b, _ in res for n in (a, b) if n not in volts}, key=natural)
    if missing:
        raise ReduceError(f"no operating-point voltage for node {missing[0]} "
                          f"({len(missing)} nodes): the .op did not cover the network")

    # 1. merge nodes at one potential (smallest voltage drop first, so a group grows along the
    #    quietest resistors)
    groups = _Groups(volts)
    drop = lambda r: max(abs(x - y) for x, y in zip(volts[r[0]], volts[r[1]]))  # noqa: E731
    kept = []
    for a, b, v in sorted(res, key=lambda r: (drop(r), r[2], natural(r[0]), natural(r[1]))):
        if not groups.try_union(a, b, v, v_merge, r_merge):
            kept.append((a, b, v))
    members = defaultdict(list)
    for n in list(groups.parent):
        members[groups.find(n)].append(n)

    def rep_of(ms):
        ports = [n for n in ms if n in pins]
        if len(ports) > 1:
            raise ReduceError(f"pins {ports} would be merged: they are joined by resistors")
        return ports[0] if ports else min(ms, key=natural)
    name = {n: n for n in pins}
    for ms in members.values():
        r = rep_of(ms)
        for n in ms:
            name[n] = r
    nm = lambda n: name.get(n, n)  # noqa: E731

    # 2. star-mesh elimination of inner nodes
    G = defaultdict(dict)
    for a, b, v in kept:
        a, b = nm(a), nm(b)
        if a != b:
            G[a][b] = G[a].get(b, 0.0) + 1.0 / v
            G[b][a] = G[b].get(a, 0.0) + 1.0 / v
    C = defaultdict(float)
    for a, b, v in caps:
        a, b = nm(a), nm(b)
        if a != b:
            C[tuple(sorted((a, b), key=natural))] += v
    cap_nb = defaultdict(set)
    for a, b in C:
        cap_nb[a].add(b)
        cap_nb[b].add(a)
    terminals = pins | {nm(n) for e in devices for n in e.nodes}
    # smallest degree first; ties by name, so the result does not depend on dict order
    todo = sorted((n for n in G if n not in terminals), key=lambda n: (len(G[n]), natural(n)))
    changed = True
    while changed:
        changed = False
        for k in todo:
            if k not in G or k in terminals:
                continue
            nb = sorted(G[k].items(), key=lambda kv: natural(kv[0]))
            d = len(nb)
            fill = sum(1 for i in range(d) for j in range(i + 1, d) if nb[j][0] not in G[nb[i][0]])
            if d > 2 and fill > d:
                continue
            gk = sum(g for _, g in nb)
            for i, (a, ga) in enumerate(nb):
                del G[a][k]
                for b, gb in nb[i + 1:]:
                    g = ga * gb / gk
                    G[a][b] = G[a].get(b, 0.0) + g
                    G[b][a] = G[b].get(a, 0.0) + g
            for m in sorted(cap_nb.pop(k, ()), key=natural):
                c = C.pop(tuple(sorted((k, m), key=natural)))
                cap_nb[m].discard(k)
                for a, ga in nb:
                    if a != m:
                        key = tuple(sorted((a, m), key=natural))
                        C[key] += c * ga / gk
                        cap_nb[a].add(m)
                        cap_nb[m].add(a)
            del G[k]
            changed = True
        todo = sorted((n for n in G if n not in terminals), key=lambda n: (len(G[n]), natural(n)))

    # 3. parallel fingers as one instance
    lines, groups_m = [], {}
    for e in devices:
        if e.mos_type():
            d, _, s, _ = e.nodes
            dummy = _SUFFIX.sub("", nm(d)) == _SUFFIX.sub("", nm(s))
            key, m = _mos_key(e, (lambda n: _SUFFIX.sub("", nm(n))) if dummy else nm)
            if m is None:
                raise ReduceError(f"device multiplier not a number: {e.line()}")
            if key in groups_m:
                groups_m[key][1] += m
                continue
            groups_m[key] = [e, m, _mos_key(e, nm)[0]]
            lines.append(("mos", key))
        else:
            toks = list(e.toks)
            for i in e.node_idx:
                toks[i] = nm(toks[i])
            lines.append(("x", toks))
    out = [f"* {top}: reduced extracted view (gapass.pexreduce: nodes within {v_merge * 1e6:g} uV and "
           f"{r_merge:g} ohm merged, inner nodes eliminated, parallel fingers as one instance)",
           ".subckt " + " ".join([sub.name, *sub.pins, *sub.params])]
    n_dev = 0
    for kind, item in lines:
        if kind == "mos":
            m = groups_m[item][1]
            model, d, g, s, b, ps = groups_m[item][2]      # a dummy group on its first finger's nodes
            mtxt = f"{m:g}"
            out.append(" ".join([f"X{n_dev}", d, g, s, b, model, *(f"{k}={v}" for k, v in ps), f"m={mtxt}"]))
        else:
            out.append(" ".join([f"X{n_dev}", *item[1:]]))
        n_dev += 1
    rr = sorted(((a, b, 1.0 / g) for a in G for b, g in G[a].items() if natural(a) < natural(b)),
                key=lambda r: (natural(r[0]), natural(r[1])))
    out += [f"R{i} {a} {b} {v:.6g}" for i, (a, b, v) in enumerate(rr)]
    cc = sorted(((a, b, v) for (a, b), v in C.items() if v > 0), key=lambda c: (natural(c[0]), natural(c[1])))
    out += [f"C{i} {a} {b} {fmt_cap(v)}" for i, (a, b, v) in enumerate(cc)]
    out.append(f".ends {sub.name}")
    counts["reduced"] = {"R": len(rr), "C": len(cc), "devices": n_dev}
    return "\n".join(out) + "\n", counts


# ---- the full network's operating point ----

_OP_DECK = """\
* gapass.pexreduce: the full extracted network's operating point at typical, no load and Imax
.lib {mos_lib} {mos}
.lib {res_lib} {res}
.lib {cap_lib} {cap}
.temp {temp}
.option rshunt=1e12
.option noopiter
.include full.sp
Xdut {nodes} {top}
Vvin vin 0 DC {vin}
Vref vref 0 DC {vref}
Iload vout 0 DC 0
.control
set filetype=ascii
op
write op_noload.raw
alter iload dc={imax}
op
write op_imax.raw
.endc
.end
"""


def read_raw_op(path):
    """{vector name (lower case): value} of an ascii rawfile of one .op point."""
    text = Path(path).read_text()
    names, vals, mode = [], [], None
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("Variables:"):
            mode = "vars"
            continue
        if s.startswith("Values:"):
            mode = "vals"
            continue
        if mode == "vars" and s:
            names.append(s.split()[1].lower())
        elif mode == "vals" and s:
            vals.append(float(s.split()[-1]))
    if not names or len(vals) != len(names):
        raise ReduceError(f"{path}: not a whole .op rawfile ({len(names)} names, {len(vals)} values)")
    return dict(zip(names, vals))


def op_voltages(text, top, folder, kit, corner, supply, imax):
    """node -> [V at no load, V at Imax] of every node of the block, from one ngspice run in folder."""
    folder = procs.fresh_dir(folder, "op.sp")
    sub = read_subckt(text, top)
    (folder / "full.sp").write_text(text)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "op.sp").write_text(_OP_DECK.format(
        mos_lib=kit.lib["mos"], res_lib=kit.lib["res"], cap_lib=kit.lib["cap"], mos=corner["mos"],
        res=corner["res"], cap=corner["cap"], temp=corner["temp_c"], nodes=dut_nodes(sub.pins), top=top,
        vin=supply["vin_nom"], vref=supply["vref"], imax=imax))
    env = kit.env()
    env["HOME"] = str(folder)
    rc, out, err = procs.run(["ngspice", "-b", "op.sp"], cwd=folder, env=env, text=True, timeout=3600)
    (folder / "ngspice.log").write_text((out or "") + (err or ""))
    raws = [folder / "op_noload.raw", folder / "op_imax.raw"]
    if rc != 0 or not all(p.exists() for p in raws):
        raise ReduceError(f"the full network's .op failed (ngspice exit {rc}); see {folder / 'ngspice.log'}")
    ops = [read_raw_op(p) for p in raws]
    bench = dict(zip(sub.pins, dut_nodes(sub.pins).split()))
    volts = {}
    nodes = {n for e in sub.devices() for n in e.nodes} | set(sub.pins)
    for n in nodes:
        key = "0" if bench.get(n) == "0" else (bench[n] if n in bench else f"xdut.{n}".lower())
        vs = []
        for op in ops:
            if key == "0":
                vs.append(0.0)
            elif f"v({key})" in op:
                vs.append(op[f"v({key})"])
            elif key in op:
                vs.append(op[key])
            else:
                raise ReduceError(f"the .op rawfile has no voltage of node {n} ({key})")
        if not all(math.isfinite(v) for v in vs):
            raise ReduceError(f"node {n}: voltage not finite in the .op")
        volts[n] = vs
    return volts
