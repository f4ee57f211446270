"""Join Magic's two extractions of one layout into one netlist, and compare netlists' capacitance.

- `join`: devices and parasitic resistors from the extresist netlist, every capacitor from the
  capacitance-only netlist, each capacitor end on a node of its net in the resistor network.
- `canonical`: the capacitance-only netlist in the same stable form.
- `cap_table` / `compare`: per-net total capacitance and per-net-pair coupling of a netlist, and
  the differences of two such tables beyond a relative tolerance.

Net of a node: extresist names the nodes of a net it splits `<net>.t<k>` (device terminals) and
`<net>.n<k>` (branch points), dropping a trailing `#` (`a_328_n36#` -> `a_328_n36.t4`); a net it
leaves whole keeps its name. `net_of` reverses that, and `join` checks the reversal against the
netlist itself: every resistor within one net, every device the same on its nets in both netlists.

Canonical form (Magic's naming and order change from run to run; where extresist's network
itself changes, gapass.pex's docstring says what is done about it):
`canonical_names` renames each extresist sub-node from its net, its kind (t/n), its coordinates
and its neighbourhood in the network, so `VOUT.t39` of one run and `VOUT.t7` of another both
become the same `VOUT.t<k>`; elements are then sorted by content (kind, canonical nodes, model,
parameters) and renumbered X0.., R0.., C0.., a resistor's and a capacitor's two ends in name order.

Where a capacitor end goes (all from data that is the same in every run, so the output is too):
- to the substrate: on the substrate node itself (the name the .ext file's `substrate` line
  gives; extresist's own netlist puts its ground capacitance there), and on the other net spread
  evenly over its nodes: area capacitance lies along the whole net, and extresist places a node at
  every device terminal and branch.
- between two nets: at the pair of their nodes that lie nearest each other (node coordinates from
  the .res.ext and .ext files; ties broken by canonical name), where the two nets run closest.
Magic's per-node capacitance (rnode lines of the .res.ext) would be the better weight, but it is
not reproducible: its last printed digit changes with the process environment (float sums in
hash order of pointers), so output built from it cannot be byte-stable.
"""
import math
import re
from collections import defaultdict

from .spicetext import BenchError, read_subckt, spice_number

_SUFFIX = re.compile(r"\.[tn]\d+$")


class JoinError(RuntimeError):
    pass


def _read(text, top):
    try:
        return read_subckt(text, top)
    except BenchError as e:
        raise JoinError(str(e)) from None


def net_of(node, nets):
    """The net (a name in `nets`) that extresist node `node` belongs to, or None."""
    if node in nets:
        return node
    base = _SUFFIX.sub("", node)
    for cand in (base, base + "#"):
        if cand in nets:
            return cand
    return None


def _caps(sub):
    """(node, node, farads) of every C element with a value, zero-valued ones dropped; the nodes in
    name order and the list sorted, so sums over it do not follow Magic's order."""
    out = []
    for e in sub.devices():
        if e.kind == "c":
            v = spice_number(e.toks[3]) if len(e.toks) > 3 else None
            if v is None:
                raise JoinError(f"capacitor without a value: {e.line()}")
            if v != 0.0:
                out.append((*sorted(e.toks[1:3], key=natural), v))
    return sorted(out, key=lambda c: (natural(c[0]), natural(c[1]), c[2]))


def natural(name):
    """Sort key of a node name with its numbers compared as numbers (VOUT.t2 before VOUT.t10)."""
    return tuple(int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name))


def fmt_cap(v):
    return f"{v * 1e15:.6g}f"


def _element_lines(elems, names):
    """Lines of the non-C elements with their nodes renamed by `names` (a plain R's two nodes in
    name order), sorted by kind (X first), nodes, model and parameters, renumbered per letter."""
    rows = []
    for e in elems:
        toks = list(e.toks)
        for i in e.node_idx:
            toks[i] = names.get(toks[i], toks[i])
        if e.is_plain_r():
            toks[1:3] = sorted(toks[1:3], key=natural)
        nodes = tuple(natural(toks[i]) for i in e.node_idx)
        rows.append(((e.kind != "x", e.kind, nodes, toks[1 + len(e.node_idx):]), toks))
    count, lines = defaultdict(int), []
    for _, toks in sorted(rows):
        letter = toks[0][0]
        lines.append(" ".join([f"{letter}{count[letter.lower()]}", *toks[1:]]))
        count[letter.lower()] += 1
    return lines


def _write(sub, others, caps, note, names=None):
    """Subckt text: `others` (non-C elements) as _element_lines writes them, then C0.. over `caps`
    sorted by their nodes."""
    lines = [f"* {note}", ".subckt " + " ".join([sub.name, *sub.pins, *sub.params])]
    lines += _element_lines(others, names or {})
    for i, ((a, b), v) in enumerate(sorted(caps.items(), key=lambda kv: tuple(map(natural, kv[0])))):
        lines.append(f"C{i} {a} {b} {fmt_cap(v)}")
    lines.append(f".ends {sub.name}")
    return "\n".join(lines) + "\n"


def _ranks(sig):
    """node -> rank of its signature among all signatures (equal signatures, equal rank)."""
    order = {s: i for i, s in enumerate(sorted(set(sig.values())))}
    return {n: order[s] for n, s in sig.items()}


def canonical_names(nodes, elems, nets, coords):
    """Old name -> canonical name of every extresist sub-node in `nodes` (whole nets keep theirs).

    A node's colour starts as (net, t or n, coordinates) and is refined by its neighbourhood: the
    value and colour of each resistor's other end, and for each device on it the model, parameters,
    its terminal position and the colours of all the device's terminals; until the classes stop
    splitting. None of it is Magic's naming or order, so two runs that build one network give
    the same colours. The nodes of a net are then numbered per letter in colour order, which is
    (x, y) order first: `VOUT.t39` becomes `VOUT.t<k>`, the k-th terminal node of VOUT from the
    bottom left. A class that still holds two nodes (none on dll-2mA) is split by Magic's name:
    only nodes the network's structure cannot tell apart reach that point."""
    res, dev = defaultdict(list), defaultdict(list)
    for e in elems:
        if e.is_plain_r():
            a, b = e.nodes
            res[a].append((e.toks[3], b))
            res[b].append((e.toks[3], a))
        else:
            static = (e.model, tuple(e.toks[1 + len(e.node_idx):]))
            for i, n in enumerate(e.nodes):
                dev[n].append((static, i, e.nodes))
    init = {}
    for n in nodes:
        net, m = net_of(n, nets), _SUFFIX.search(n)
        init[n] = (net, m.group(0)[1] if m and n != net else "", coords.get(n, ()))
    col = _ranks(init)
    while True:
        while True:
            new = _ranks({n: (col[n], tuple(sorted((v, col[m]) for v, m in res[n])),
                              tuple(sorted((st, i, tuple(col[x] for x in ns)) for st, i, ns in dev[n])))
                          for n in nodes})
            if len(set(new.values())) == len(set(col.values())):
                break
            col = new
        size = defaultdict(int)
        for c in col.values():
            size[c] += 1
        tied = [c for c, k in size.items() if k > 1]
        if not tied:
            break
        first = min((n for n in nodes if col[n] == min(tied)), key=natural)
        col[first] -= 0.5
        col = _ranks(col)
    names, count = {}, defaultdict(int)
    for n in sorted(nodes, key=lambda n: col[n]):
        if init[n][1]:
            key = (_SUFFIX.sub("", n), init[n][1])
            names[n] = f"{key[0]}.{key[1]}{count[key]}"
            count[key] += 1
    return names


def _add(caps, a, b, v):
    if a != b:
        caps[(a, b) if natural(a) < natural(b) else (b, a)] += v


def canonical(conly_text, top):
    """The capacitance-only netlist in stable form: each capacitor's nodes in name order, the
    capacitors sorted by their nodes, elements renumbered in that order."""
    sub = _read(conly_text, top)
    caps = defaultdict(float)
    for a, b, v in _caps(sub):
        _add(caps, a, b, v)
    others = [e for e in sub.devices() if e.kind != "c"]
    return _write(sub, others, caps, f"{top}: Magic capacitance-only extraction (gapass.pex)")


def _nets_of_subckt(sub):
    nets = set(sub.pins)
    for e in sub.devices():
        nets.update(e.nodes)
    return nets


# Junction area and perimeter: Magic gives a net's whole S/D diffusion to one of the devices on it,
# and which one may differ between the two extractions (seen on the pass array's dummies, which
# share VOUT); the devices are the same, so the comparison leaves these out.
_SHARED_PARAMS = ("as=", "ad=", "ps=", "pd=")


def _device_key(e, mapping):
    params = sorted(t for t in e.toks[1 + len(e.node_idx) + 1:] if not t.lower().startswith(_SHARED_PARAMS))
    return (e.model, tuple(mapping(n) for n in e.nodes), tuple(params))


def join(conly_text, rc_text, top, coords, substrate):
    """Joined netlist text: `rc_text`'s devices and resistors, `conly_text`'s capacitors.
    coords: node name -> (x, y) (any unit); substrate: the substrate node's name (or None)."""
    ref, rc = _read(conly_text, top), _read(rc_text, top)
    nets = _nets_of_subckt(ref)
    if substrate is not None and substrate not in nets:
        substrate = None          # nothing in the C-only netlist touches it
    rc_nodes = _nets_of_subckt(rc)
    for n in sorted(rc_nodes):
        if net_of(n, nets) is None:
            raise JoinError(f"node {n} of the extresist netlist belongs to no net of the C-only one")
    others = [e for e in rc.devices() if e.kind != "c"]
    # the node -> net reading must agree with the network: no resistor between two nets, and the
    # same devices on the same nets in both netlists
    for e in others:
        if e.is_plain_r() and net_of(e.nodes[0], nets) != net_of(e.nodes[1], nets):
            raise JoinError(f"resistor {e.line()} joins two nets")
    devs_rc = sorted(_device_key(e, lambda n: net_of(n, nets)) for e in others if not e.is_plain_r())
    devs_ref = sorted(_device_key(e, lambda n: n) for e in ref.devices() if e.kind != "c")
    if devs_rc != devs_ref:
        raise JoinError(f"the two extractions differ in their devices ({len(devs_rc)} against "
                        f"{len(devs_ref)}): not the same layout, or extresist names nodes differently")
    if substrate is not None and substrate not in rc_nodes:
        raise JoinError(f"the substrate node {substrate} is not in the extresist netlist")
    names = canonical_names(rc_nodes, others, nets, coords)
    coords = {names.get(n, n): c for n, c in coords.items() if n in rc_nodes}
    nodes_of = defaultdict(list)
    for n in sorted((names.get(n, n) for n in rc_nodes), key=natural):
        nodes_of[net_of(n, nets)].append(n)

    def nearest(na, nb):
        """The pair of nodes of nets na, nb nearest each other (no coordinates: first by name)."""
        pa, pb = nodes_of[na], nodes_of[nb]
        if len(pa) == 1 and len(pb) == 1:
            return pa[0], pb[0]
        best = None
        for a in pa:
            for b in pb:
                ca, cb = coords.get(a), coords.get(b)
                d = math.hypot(ca[0] - cb[0], ca[1] - cb[1]) if ca and cb else math.inf
                if best is None or (d, a, b) < best:
                    best = (d, a, b)
        return best[1], best[2]

    caps = defaultdict(float)
    for a, b, v in _caps(ref):
        for n in (a, b):
            if not nodes_of.get(n) and n != substrate:
                raise JoinError(f"net {n} of the C-only extraction has no node in the extresist netlist")
        if substrate in (a, b):
            net = b if a == substrate else a
            for n in nodes_of[net]:
                _add(caps, substrate, n, v / len(nodes_of[net]))
        else:
            _add(caps, *nearest(a, b), v)
    return _write(rc, others, caps, f"{top}: Magic extraction, devices and resistors from extresist, "
                                    "capacitors from the capacitance-only extraction (gapass.pex)", names)


def cap_table(text, top, nets=None):
    """({net: total C}, {(net, net): C}) of a netlist's capacitors, nodes read as nets by net_of
    against `nets` (default: the netlist's own nodes). A capacitor within one net is left out."""
    sub = _read(text, top)
    nets = nets if nets is not None else _nets_of_subckt(sub)
    total, pair = defaultdict(float), defaultdict(float)
    for a, b, v in _caps(sub):
        na, nb = net_of(a, nets), net_of(b, nets)
        if na is None or nb is None:
            raise JoinError(f"capacitor on {a} {b}: no net of the reference")
        if na == nb:
            continue
        total[na] += v
        total[nb] += v
        pair[(na, nb) if na < nb else (nb, na)] += v
    return dict(total), dict(pair)


def compare(ref, got, rel=0.05, floor=0.1e-15):
    """Differences between two cap_table results beyond `rel` of the reference value, as lines;
    an empty list when they agree. Entries below `floor` (F) in both are not compared."""
    bad = []
    for what, r, g in (("net", ref[0], got[0]), ("pair", ref[1], got[1])):
        for k in sorted(set(r) | set(g)):
            a, b = r.get(k, 0.0), g.get(k, 0.0)
            if max(a, b) >= floor and abs(b - a) > rel * a:
                bad.append(f"{what} {k if isinstance(k, str) else ' '.join(k)}: "
                           f"{fmt_cap(a)} in the reference, {fmt_cap(b)} here")
    return bad


def ext_coords(ext_text, res_ext_text):
    """Node coordinates from a .ext file's node lines and a .res.ext file's rnode lines, and the
    substrate node's name from the .ext file (None if it has no substrate line)."""
    coords, substrate = {}, None
    for l in ext_text.splitlines():
        t = l.split()
        if len(t) >= 6 and t[0] == "node":
            coords[t[1].strip('"')] = (float(t[4]), float(t[5]))
        elif len(t) >= 2 and t[0] == "substrate":
            substrate = t[1].strip('"')
    for l in res_ext_text.splitlines():
        t = l.split()
        if len(t) >= 6 and t[0] == "rnode":
            coords[t[1].strip('"')] = (float(t[4]), float(t[5]))
    return coords, substrate
