"""Drawing helpers shared by the leaf cells: the kit's SG13_dev PCells (loaded through the pip klayout
module), boxes and via arrays in micrometres, and the devices with what the PCells leave out
(gate contacts, source rail, drain strap, body tap).

Conventions every leaf cell follows, so the top-level tiler can route them blindly:
- y = 0 is the bottom of the device bodies (MOS Activ, rhigh body); taps and rails lie below it.
- Metal1 and Metal2 are used inside cells only; Metal3 is left to the router (vertical drops),
  Metal2 outside the cells belongs to the router's horizontal trunks.
- A cell returns a Block: its klayout cell and its pins. A pin is a net name, the x where the
  router's drop lands, and the pad (a rectangle already drawn on the pin's layer) the vias go into.
"""
import atexit
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field

import klayout.db as db

from ..kit import find_kit

# layer/datatype of SG13G2 (libs.tech/klayout/tech/sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# Rules used below (kit DRC deck, main + extra rules). Via margins of 0.06 cover the 0.05 endcap
# enclosure on every side, so a via never depends on which way its metal runs.
CONT, CONT_SP = 0.16, 0.18
VIA, VIA_SP = 0.19, 0.22
TV1, TV1_SP = 0.42, 0.42
VIA_MARGIN = 0.06
GRID = 0.005

_pcells_loaded = False


def um(v):
    """Micrometres to database units (1 nm), snapped to the 5 nm manufacturing grid."""
    return int(round(v / GRID)) * int(round(GRID * 1000))


def load_pcells():
    """Register the kit's SG13_dev PCell library with the pip klayout module (once per process).

    The library writes helper modules into TMPDIR while it loads; a private TMPDIR keeps parallel
    processes from deleting each other's files ("PCell not found")."""
    global _pcells_loaded
    if _pcells_loaded:
        return
    kit = find_kit()
    own_tmp = tempfile.mkdtemp(prefix="gapass-klayout-")
    atexit.register(shutil.rmtree, own_tmp, ignore_errors=True)
    os.environ["TMPDIR"] = own_tmp
    tempfile.tempdir = own_tmp
    os.environ.setdefault("KLAYOUT_HOME", own_tmp)
    os.environ["PDK"] = kit.name
    for p in reversed([str(p) for p in kit.pycell_paths]):
        if p not in sys.path:
            sys.path.insert(0, p)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    _pcells_loaded = True


def new_layout():
    load_pcells()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def pcell(ly, name, **params):
    """A variant of an SG13_dev PCell; parameters in SI strings ('2u') as the kit expects."""
    cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"SG13_dev PCell {name} not found")
    return cell


def si(v):
    """Micrometres to the SI string the PCells take, e.g. 10.0 -> '10u'."""
    return f"{v:.6g}u"


@dataclass(order=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, d):
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def clip_x(self, xa, xb):
        return Rect(max(self.x1, xa), self.y1, min(self.x2, xb), self.y2)

    @property
    def w(self):
        return self.x2 - self.x1

    @property
    def h(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2


def dbox(r):
    return db.Box(um(r.x1), um(r.y1), um(r.x2), um(r.y2))


def box(cell, layer, r):
    """Draw rectangle r (Rect, micrometres) on a named layer."""
    li = cell.layout().layer(*LAYERS[layer])
    cell.shapes(li).insert(dbox(r))
    return r


def cut_array(cell, layer, r, size, space):
    """As many cuts (Cont, vias) as fit in r, centred; r must already exclude the enclosures."""
    nx = int((r.w + space + 1e-9) // (size + space))
    ny = int((r.h + space + 1e-9) // (size + space))
    if nx < 1 or ny < 1:
        raise ValueError(f"no {layer} fits in {r}")
    x0 = r.cx - (nx * size + (nx - 1) * space) / 2
    y0 = r.cy - (ny * size + (ny - 1) * space) / 2
    pitch = size + space
    for i in range(nx):
        for j in range(ny):
            x, y = um(x0 + i * pitch) / 1000, um(y0 + j * pitch) / 1000
            box(cell, layer, Rect(x, y, x + size, y + size))
    return nx * ny


def via_array(cell, lower, r):
    """Vias from metal `lower` to the next metal up, filling r less the endcap margins."""
    cut_array(cell, VIA_ABOVE[lower], r.grown(-VIA_MARGIN), VIA, VIA_SP)


@dataclass
class Pin:
    net: str
    x: float          # where the router's Metal3 drop is centred
    layer: str        # Metal1 / Metal2 / Metal3: the pad's layer
    pad: Rect         # already drawn on `layer`; the vias go inside it
    width: float = 0.5  # drop width (wider for the supply paths)

    def moved(self, dx, dy):
        return Pin(self.net, self.x + dx, self.layer, self.pad.moved(dx, dy), self.width)


@dataclass
class Block:
    cell: object
    pins: list = field(default_factory=list)
    nwell: list = field(default_factory=list)   # NWell rectangles, so the tiler can merge them
    devices: list = field(default_factory=list) # the netlist Devices drawn (checked by the tiler)
    marks: dict = field(default_factory=dict)   # named spots for the tiler's fault hooks


def _shapes(cell, layer):
    li = cell.layout().find_layer(*LAYERS[layer])
    if li is None:
        return []
    out = {(b.left, b.bottom, b.right, b.top) for b in
           (s.bbox() for s in cell.shapes(li).each())}
    return sorted(Rect(*(v / 1000 for v in t)) for t in out)


# --- MOS -------------------------------------------------------------------------------------

GATE_EXT = 0.18      # Gat.c: GatPoly end cap over Activ (the PCell's)
RAIL_GAP = 0.27      # Metal1 space from the S/D strip ends to the rails (>= M1.b/M1.e)
RAIL_H = 0.50
TAP_ACT_TOP = -0.36  # tap Activ top: 0.33 from the device (pSD.d/pSD.j/pSD.d1) + 0.03 pSD enclosure
EXT = 0.6            # how far the source rail / drain strap run past the device for pin access


def mos(ly, kind, w, l, ng, nets, name="", ext=EXT, supply_w=0.5, tie=False):
    """One sg13_lv_nmos/pmos with gate contact bar, source rail, drain strap and body tap.

    nets = (d, g, s, b). Gate bar and its Metal1 strip on top; source strips joined by a Metal1
    rail below; drain strips joined by a Metal2 strap across the fingers; the body tap is a plain
    tap (pSD tap for NMOS, NWell tap for PMOS) under the source rail: merged into the rail when the
    source is the body, on its own rail below otherwise. Pins: g up the middle of the gate strip,
    d at the right end of the drain strap, s at the left end of the rail (both run `ext` past the
    device and take drops `supply_w` wide), b in the tap's middle.
    tie=True draws a tied-off device (a dummy, cells/dummy.py): every S/D strip runs down into the
    rail and up into the gate strip, so drain, gate, source and body are the one net nets[3]; no
    drain strap, and one pin, the rail's. tie="gate" draws the other dummy: the gate strip joined
    to the rail (the body's net) by a Metal1 bar left of the device, and every S/D strip on the
    Metal2 strap (drain and source one net, nets[0]): the device is off and LVS keeps it (the
    kit's extraction drops a device whose four terminals are one net)."""
    d, g, s, b = nets
    if tie is True and len(set(nets)) != 1:
        raise ValueError(f"a tied-off {kind} has one net on all four terminals, not {nets}")
    if tie == "gate" and (d != s or g != b or d == g):
        raise ValueError(f"a gate-tied {kind} dummy has drain = source and gate = body, not {nets}")
    cell = ly.create_cell(f"{kind}_{name}" if name else kind)
    pc = pcell(ly, kind, w=si(w), l=si(l), ng=ng, m=1)
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    wf = w / ng
    act = [r for r in _shapes(pc, "Activ") if r.h > 0.31]    # the channel Activ (not the contact stubs)
    X = max(r.x2 for r in act)
    strips = sorted({(r.x1, r.x2) for r in _shapes(pc, "Metal1")})
    gates = sorted({(r.x1, r.x2) for r in _shapes(pc, "GatPoly")})
    if len(strips) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"unexpected {kind} PCell geometry: {len(strips)} strips, {len(gates)} gates")

    # Gate bar: GatPoly joining the gate ends above the Activ, contacts along it, Metal1 strip.
    gx1, gx2 = gates[0][0], gates[-1][1]
    if gx2 - gx1 < CONT + 0.14:                      # widen a single short gate to hold a contact
        c = (gx1 + gx2) / 2
        gx1, gx2 = c - 0.15, c + 0.15
    box(cell, "GatPoly", Rect(gx1, wf + GATE_EXT - 0.01, gx2, wf + GATE_EXT + 0.50))
    cut_array(cell, "Cont", Rect(gx1 + 0.07, wf + 0.35, gx2 - 0.07, wf + 0.51), CONT, CONT_SP)
    gstrip = box(cell, "Metal1", Rect(gx1 - 0.05, wf + RAIL_GAP, gx2 + 0.05, wf + 0.59))
    if tie is True:
        gstrip = box(cell, "Metal1", Rect(min(gstrip.x1, strips[0][0]), gstrip.y1,
                                          max(gstrip.x2, strips[-1][1]), gstrip.y2))
    elif tie == "gate":
        # gate strip left past the device and down to the rail, 0.27 clear of the first strip
        box(cell, "Metal1", Rect(strips[0][0] - 0.57, gstrip.y1, gstrip.x2, gstrip.y2))
        box(cell, "Metal1", Rect(strips[0][0] - 0.57, -RAIL_GAP - RAIL_H, strips[0][0] - 0.27, gstrip.y2))
        ext = max(ext, 0.57 - strips[0][0])

    # Source rail: the even strips run down into it; it runs `ext` past the left edge for the pin.
    rail = box(cell, "Metal1", Rect(-ext, -RAIL_GAP - RAIL_H, X, -RAIL_GAP))
    for i, (x1, x2) in enumerate(strips):
        if tie is True:
            box(cell, "Metal1", Rect(x1, -RAIL_GAP - 0.01, x2, wf + RAIL_GAP + 0.01))
        elif i % 2 == 0 and not tie:
            box(cell, "Metal1", Rect(x1, -RAIL_GAP - 0.01, x2, 0.0))
    if tie is True:
        _tap(cell, kind, Rect(0.0, TAP_ACT_TOP - 0.36, X, TAP_ACT_TOP))
        nwell = []
        if kind == "pmos":
            nwell.append(box(cell, "NWell", Rect(-0.31, TAP_ACT_TOP - 0.36 - 0.31, X + 0.31, wf + 0.31)))
        return Block(cell, [Pin(b, -ext + supply_w / 2, "Metal1", rail, supply_w)], nwell)

    # Drain strap: Metal2 over the odd strips (widened for Via1), `ext` past the right edge.
    m = min(0.5, wf / 4)
    h = max(wf - 2 * m, VIA + 2 * VIA_MARGIN)     # a narrow finger still holds one Via1
    sy1, sy2 = wf / 2 - h / 2, wf / 2 + h / 2
    strap = box(cell, "Metal2", Rect((strips[0][0] if tie else strips[1][0]) - 0.1, sy1,
                                     X + (0.0 if tie else ext), sy2))
    for i, (x1, x2) in enumerate(strips):
        if i % 2 == 1 or tie:
            c = (x1 + x2) / 2
            box(cell, "Metal1", Rect(c - 0.13, sy1, c + 0.13, sy2))    # 0.035 side enclosure
            cut_array(cell, "Via1", Rect(c - VIA / 2, sy1 + VIA_MARGIN, c + VIA / 2, sy2 - VIA_MARGIN),
                      VIA, VIA_SP)

    if tie:
        _tap(cell, kind, Rect(0.0, TAP_ACT_TOP - 0.36, X, TAP_ACT_TOP))
        nwell = []
        if kind == "pmos":
            nwell.append(box(cell, "NWell", Rect(-0.31, TAP_ACT_TOP - 0.36 - 0.31, X + 0.31, wf + 0.31)))
        return Block(cell, [Pin(b, -ext + supply_w / 2, "Metal1", rail, supply_w),
                            Pin(d, strap.cx, "Metal2", strap, supply_w)], nwell)
    pins = [Pin(g, gstrip.cx, "Metal1", gstrip),
            Pin(d, X + ext - supply_w / 2, "Metal2", strap, supply_w),
            Pin(s, -ext + supply_w / 2, "Metal1", rail, supply_w)]

    # Body tap: under the rail's contacts when the body is the source, else on a rail of its own.
    if b == s:
        tap_act = Rect(0.0, TAP_ACT_TOP - 0.36, X, TAP_ACT_TOP)
    else:
        tap_act = Rect(0.0, rail.y1 - 0.37 - 0.36, X, rail.y1 - 0.37)
        tap_m1 = box(cell, "Metal1", Rect(0.0, tap_act.y1 - 0.07, X, tap_act.y2 + 0.07))
        pins.append(Pin(b, X / 2, "Metal1", tap_m1))
    _tap(cell, kind, tap_act)
    bottom = tap_act.y1

    # Where a Metal1 bar would join the first source strip to the gate strip (fault hook): up the
    # strip into the gate strip, keeping M1.b 0.18 (with margin) from the first drain strip.
    x2 = max(strips[1][0] - 0.19, gstrip.x1 + 0.05)
    marks = {"gate_to_source": Rect(strips[0][0], wf - 0.3, x2, gstrip.y2)}
    nwell = []
    if kind == "pmos":
        nwell.append(box(cell, "NWell", Rect(-0.31, bottom - 0.31, X + 0.31, wf + 0.31)))
    return Block(cell, pins, nwell, marks=marks)


def _tap(cell, kind, act):
    """Plain body tap: Activ with contacts (Metal1 above it is drawn by the caller); pSD for a
    substrate tap, none for an NWell tap. No ptap1/ntap1 PCell, so LVS sees no tap devices and the
    body is simply the net of the Metal1 on top."""
    box(cell, "Activ", act)
    cut_array(cell, "Cont", act.grown(-0.1), CONT, CONT_SP)
    if kind == "nmos":
        box(cell, "pSD", act.grown(0.03))


# --- rhigh -----------------------------------------------------------------------------------

def rhigh(ly, w, l, name=""):
    """One straight rhigh (b=0). Pins: 'a' the bottom contact pad, 'b' the top one (Metal1)."""
    cell = ly.create_cell(f"rhigh_{name}" if name else "rhigh")
    pc = pcell(ly, "rhigh", w=si(w), l=si(l), b=0, m=1)
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    pads = _shapes(pc, "Metal1")
    if len(pads) != 2:
        raise RuntimeError(f"unexpected rhigh PCell geometry: {len(pads)} Metal1 pads")
    lo, hi = sorted(pads, key=lambda r: r.y1)
    return cell, lo, hi


# --- via stacks -------------------------------------------------------------------------------

def stack(cell, r, lower, upper):
    """Via stack filling r from metal `lower` up to metal `upper`, with pads on the metals between
    (at least 0.4 x 0.4 um: Mn.d minimum area). The lower and upper metals are drawn by the caller."""
    i, j = METALS.index(lower), METALS.index(upper)
    pad = Rect(r.cx - max(r.w, 0.4) / 2, r.cy - max(r.h, 0.4) / 2,
               r.cx + max(r.w, 0.4) / 2, r.cy + max(r.h, 0.4) / 2)
    for k in range(i, j):
        via_array(cell, METALS[k], r)
        if k + 1 < j:
            box(cell, METALS[k + 1], pad)


# --- resistor blocks and the wiring weights of the rows (cells/rows.py) ----------------------


def rhigh_block(ly, dev, horizontal=True):
    """A Block holding one straight rhigh of `dev` (nets (a, b, sub)). Horizontal: the PCell turned
    by 90 degrees, body on 0 <= y <= w, net a at the right pad and net b at the left one, so each
    pad's column is free above and below and the router may leave it either way. Vertical: as
    the PCell, a on the top pad, b on the bottom pad. Straight (b=0) either way: LVS lengths exact."""
    a, b = dev.nets[0], dev.nets[1]
    sub, lo, hi = rhigh(ly, dev.w, dev.l, name=dev.name.lower())
    cell = ly.create_cell(f"r_{dev.name.lower()}")
    if horizontal:
        # R90: (x, y) -> (-y, x); then shift so the body's right end sits at x = 0 + pad room
        t = db.Trans(db.Trans.R90, db.Point(0, 0))
        cell.insert(db.CellInstArray(sub.cell_index(), t))

        def rot(r):
            return Rect(-r.y2, r.x1, -r.y1, r.x2)
        lo, hi = rot(lo), rot(hi)           # lo pad now on the right, hi pad on the left
        pins = [Pin(a, lo.cx, "Metal1", lo), Pin(b, hi.cx, "Metal1", hi)]
    else:
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
        pins = [Pin(a, hi.cx, "Metal1", hi), Pin(b, lo.cx, "Metal1", lo)]
    return Block(cell, pins, devices=[dev])


# Weights of the signal nets in the wiring cost of a row order: roughly the phase margin an extra
# femtofarad of wiring on the net costs (measured on the extracted view, fast_cold: ea_z ~0.4 deg/fF,
# it sees the 100 kOhm cascode-bias resistor; gate, ea_x ~0.1; ea_zb, fb ~0.06; the bias lines,
# the tail and the cascode sources ~0; ea_y ~0 behind its CY). Any other net weighs 1.
# VOUT ~0.013 deg/fF but on a trunk 4 um wide. Weights: deg/fF times fF per um of trunk, ea_x = 3.
# ea_m (EA5's drain, EA5C's source) is a pole of the x path like ea_x (EA5C's 1/gm, ~30 kOhm): 3;
# ea_cb and ea_c1 are EA5C's bias (the diode stack), quiet like the other bias lines.
NET_WEIGHT = {"ea_z": 9.0, "ea_x": 3.0, "ea_m": 3.0, "ea_zb": 2.5, "ea_cb": 0.3, "ea_c1": 0.3, "fb": 3.0, "gate": 1.5, "VOUT": 0.8,
              "cc_top": 3.0, "ea_y": 0.3, "ea_tail": 0.3, "ea_oc": 0.3, "ea_zc": 0.3, "nbias": 0.3,
              "pbias": 0.3, "bias_s": 0.3, "VREF": 0.3, "VIN": 0.2, "VSS": 0.1}
