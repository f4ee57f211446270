"""Netlist text: SPICE numbers, logical lines, one subcircuit as elements, and the two rewrites the
benches need: the Middlebrook break at the EA-to-pass node (split_gate) and a copy where every VIN
terminal gets its own pin (split_vin).

split_gate is a rule on the netlist text: nodes joined by plain (parasitic) R elements form
clusters; the pass devices are the PMOS whose source/drain clusters are VIN and VOUT; their gate
cluster is the pass-gate net. MOS devices with a drain or source on that cluster are the EA output
side: those terminals move onto a new node, and the probe sits between the new node and the
cluster node they were on. The pass gates and the Miller capacitor stay on the pass side, so the
break gives the regulation loop."""
import re
from collections import Counter
from dataclasses import dataclass

PIN_NAMES = ("VIN", "VOUT", "VREF", "VSS")
BENCH_NODE = {"vin": "vin", "vout": "vout", "vref": "vref", "vss": "0"}
BRK_EA = "gapass_brk_ea"        # new node: EA output devices' terminals
VINB = "gapass_vinb"            # per-branch VIN nodes in the iq_branches copy


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------------------------
# netlist text
# --------------------------------------------------------------------------------------------

_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+))(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(tok):
    """Value of a SPICE number with an optional scale suffix, or None if tok is not one."""
    m = _NUM.match(tok)
    if not m:
        return None
    return float(m.group(1) + (m.group(2) or "")) * _SCALE.get((m.group(3) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined, inline comments (';', ' $ ') dropped; '*' lines kept."""
    out = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.lstrip().startswith("+") and out and not out[-1].lstrip().startswith("*"):
            out[-1] += " " + s.lstrip()[1:].strip()
            continue
        out.append(s)
    res = []
    for s in out:
        if not s.lstrip().startswith("*"):
            s = re.sub(r";.*$", "", s)
            s = re.sub(r"\s\$\s.*$", "", s)
            s = re.sub(r"\s*=\s*", "=", s).rstrip()
        res.append(s)
    return res


@dataclass
class Element:
    toks: list                 # tokens of the logical line
    node_idx: list             # positions of the node tokens in toks
    model: str = ""            # model / subckt name (lower case), or the value token

    @property
    def name(self):
        return self.toks[0]

    @property
    def kind(self):
        return self.toks[0][0].lower()

    @property
    def nodes(self):
        return [self.toks[i] for i in self.node_idx]

    def mos_type(self):
        """'pmos' / 'nmos' for a 4-terminal MOS (X call of a kit device or an M line), else None."""
        if self.kind in "xm" and len(self.node_idx) == 4:
            for t in ("pmos", "nmos"):
                if t in self.model:
                    return t
        return None

    def is_plain_r(self):
        """An R element with a numeric value (a parasitic or ideal resistor, not a model call)."""
        if self.kind != "r" or len(self.toks) < 4:
            return False
        v = self.toks[3]
        if v.lower().startswith("r="):
            v = v[2:]
        return spice_number(v) is not None

    def line(self):
        return " ".join(self.toks)


def parse_element(line):
    toks = line.split()
    if not toks:
        return None
    k = toks[0][0].lower()
    n = None
    if k == "x":
        pos = []
        for t in toks[1:]:
            if "=" in t or t.lower() == "params:":
                break
            pos.append(t)
        if len(pos) < 2:
            raise BenchError(f"cannot read subckt call: {line}")
        return Element(toks, list(range(1, len(pos))), pos[-1].lower())
    if k == "m":
        n = 4
    elif k in "rclvidfhb":
        n = 2
    elif k in "eg":
        n = 4
    elif k == "q":
        n = 3
    elif k == "k" or k == ".":
        n = 0
    else:
        n = 2
    model = toks[n + 1].lower() if len(toks) > n + 1 else ""
    return Element(toks, list(range(1, n + 1)), model)


@dataclass
class Subckt:
    name: str
    pins: list                     # as written
    params: list                   # tokens after the pins (params: ...)
    elements: list                 # Element or str (comments, dot lines inside)
    before: list                   # logical lines of the file before the block
    after: list                    # and after it

    def pin(self, name):
        """The pin spelled `name` case-insensitively (VIN, VOUT, ...)."""
        for p in self.pins:
            if p.lower() == name.lower():
                return p
        raise BenchError(f"subckt {self.name} has no pin {name}: pins {' '.join(self.pins)}")

    def devices(self):
        return [e for e in self.elements if isinstance(e, Element)]

    def text(self, extra_pins=()):
        head = " ".join([".subckt", self.name, *self.pins, *extra_pins, *self.params])
        body = [e.line() if isinstance(e, Element) else e for e in self.elements]
        keep = [s for s in self.before + [head] + body + [f".ends {self.name}"] + self.after
                if s.strip().lower() != ".end"]
        return "\n".join(keep) + "\n"


def read_subckt(text, name):
    lines = logical_lines(text)
    start = None
    for i, s in enumerate(lines):
        t = s.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1].lower() == name.lower():
            start = i
            break
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    end = next((j for j in range(start + 1, len(lines)) if lines[j].split()[:1]
                and lines[j].split()[0].lower() == ".ends"), None)
    if end is None:
        raise BenchError(f".subckt {name} has no .ends")
    t = lines[start].split()
    pins, params = [], []
    for tok in t[2:]:
        if params or "=" in tok or tok.lower() == "params:":
            params.append(tok)
        else:
            pins.append(tok)
    elements = []
    for s in lines[start + 1:end]:
        st = s.strip()
        if not st or st.startswith("*") or st.startswith("."):
            elements.append(s)
        else:
            elements.append(parse_element(st))
    return Subckt(t[1], pins, params, elements, lines[:start], lines[end + 1:])


class _UF:
    def __init__(self):
        self.p = {}

    def find(self, a):
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def union(self, a, b):
        self.p[self.find(a)] = self.find(b)


def clusters(sub):
    """Union-find of lower-case node names joined by plain R elements."""
    uf = _UF()
    for e in sub.devices():
        for n in e.nodes:
            uf.find(n.lower())
        if e.is_plain_r():
            a, b = e.nodes
            uf.union(a.lower(), b.lower())
    return uf


@dataclass
class Split:
    text: str                  # netlist with the block's pins extended by BRK_EA and the probe node
    probe_node: str            # the pass-side node the probe connects to (a new port)
    ea_node: str               # the new node of the EA output terminals (BRK_EA, or BRK_EA_... if taken)
    pass_devices: list
    ea_terminals: list         # (device name, terminal: 'd' or 's', node it was on)
    cluster_nodes: list        # nodes of the pass-gate cluster


def split_gate(sub):
    """The Middlebrook break at the EA-to-pass node, found as a rule on the netlist (see module doc)."""
    uf = clusters(sub)
    vin, vout = uf.find(sub.pin("VIN").lower()), uf.find(sub.pin("VOUT").lower())
    if vin == vout:
        raise BenchError("VIN and VOUT are joined by resistors: cannot find the pass device")
    passes, gates = [], Counter()
    for e in sub.devices():
        if e.mos_type() != "pmos":
            continue
        d, g, s, _ = (uf.find(n.lower()) for n in e.nodes)
        if {d, s} == {vin, vout}:
            passes.append(e)
            gates[g] += 1
    if not passes:
        raise BenchError("no pass device (PMOS between VIN and VOUT) in the block")
    if len(gates) > 1:
        raise BenchError(f"pass device gates sit on {len(gates)} separate nets: {dict(gates)}")
    gc = next(iter(gates))
    if gc in {uf.find(p.lower()) for p in sub.pins}:
        raise BenchError("the pass gate net is a pin of the block")
    pass_ids = {id(e) for e in passes}
    terms = []
    for e in sub.devices():
        if e.mos_type() is None or id(e) in pass_ids:
            continue
        for label, k in (("d", 0), ("s", 2)):
            if uf.find(e.nodes[k].lower()) == gc:
                terms.append((e, label, e.node_idx[k]))
    if not terms:
        raise BenchError("no MOS drain or source on the pass gate net: no EA output to break")
    # the probe goes to the cluster node the EA terminals were on (the most common one)
    count = Counter(e.toks[i] for e, _, i in terms)
    probe = max(count, key=lambda n: (count[n], -[e.toks[i] for e, _, i in terms].index(n)))
    new = BRK_EA
    existing = {n.lower() for e in sub.devices() for n in e.nodes}
    while new.lower() in existing:
        new += "_"
    info = [(e.name, label, e.toks[i]) for e, label, i in terms]
    for e, _, i in terms:
        e.toks[i] = new
    cl_nodes = sorted({n for e in sub.devices() for n in e.nodes if uf.find(n.lower()) == gc})
    text = sub.text(extra_pins=(new, probe))
    return Split(text, probe, new, [e.name for e in passes], info, cl_nodes)


def split_vin(sub):
    """Copy of the block where every terminal on the VIN pin node gets its own new pin."""
    vin = sub.pin("VIN").lower()
    new = []
    for e in sub.devices():
        for i in e.node_idx:
            if e.toks[i].lower() == vin:
                e.toks[i] = f"{VINB}{len(new) + 1}"
                new.append((e.name, e.toks[i]))
    if not new:
        raise BenchError("nothing connects to VIN")
    return sub.text(extra_pins=[n for _, n in new]), new


def dut_nodes(pins, extra=None):
    """Bench node for each block pin, in the block's own pin order."""
    extra = {k.lower(): v for k, v in (extra or {}).items()}
    out = []
    for p in pins:
        key = p.lower()
        if key in BENCH_NODE:
            out.append(BENCH_NODE[key])
        elif key in extra:
            out.append(extra[key])
        else:
            raise BenchError(f"block pin {p} is not one of {', '.join(PIN_NAMES)}")
    missing = [n for n in PIN_NAMES if n.lower() not in {p.lower() for p in pins}]
    if missing:
        raise BenchError(f"block has no pin {', '.join(missing)}")
    return " ".join(out)

