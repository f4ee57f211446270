"""Pass array: the N pass units (cells/pass_unit.py) in a grid with a ring of dummy units
(cells/dummy.py), its straps sized from Imax, and the VIN and VOUT ports.

Grid. rows x cols = N, the pair whose drawn array is nearest to square. All N units are one device
(drain VOUT, gate `gate`, source and body VIN), so a full rectangular grid is common-centroid by
construction: the units' centroid is the array's centre, and a linear gradient of any direction
adds as much to the units on one side of the centre as it takes from the units on the other. The
dummy edge: a tied-off unit at both ends of every row and a full row of them above and below, so
every working unit sees the same neighbours (poly and diffusion density, well edge, stress); the
dummies close into a ring around the array.

Wiring (the load current's path, every piece sized from its current, draw.py's layers):
- in a row: the units' source rails (Metal1, with the NWell taps under them) run on as one rail
  (VIN); their drain straps (Metal2) run on as one strap over the working units; their gate strips
  (Metal1) as one gate line over the working units;
- a VOUT strap (Metal3, vertical) over every column of units, with Via2 onto each unit's drain
  strap, down to the VOUT bus (Metal4) below the array;
- a VIN strap (Metal3, vertical) in every gap between units, with Via1/Via2 stacks onto the rails,
  up to the VIN bus (Metal4) above the array;
- the gate lines join a spine (Metal2) over the left dummy column, which leaves at the top edge.
Ports. VOUT is labelled on the VOUT bus over the middle column, VIN on the VIN bus at the middle
gap: there the load's supply and load connect, and the current spreads from there. The regulation
point is the VOUT port: a sense line (Metal5) leaves the port upwards, over the array, to a pin at
the top edge, and carries only the divider's current (Kelvin). Likewise the VIN pin for the EA and
bias is the middle VIN strap carried on past the bus, so they see VIN at its port.
Pins (gate, VIN, VOUT sense) all sit at the top edge, for the tiler's drops up into its channel.

Straps record, for the strap check (gapass/layout_check.py), every segment and cut array of the
load path with the current it carries at Imax: a unit carries Imax/N; a column strap carries its
rows' units; a bus carries the columns on its side of the port."""
import math
from dataclasses import dataclass, field

from . import draw
from .draw import Rect, box, via_array
from .dummy import Dummy
from .pass_unit import PassUnit

ROW_PITCH = 7.0      # unit rows: rail of one row 0.4 um above the gate strip of the row below (M1.b)
M3_GAP = 0.3         # between the Metal3 straps (M3.e 0.24 beside lines wider than 0.39 um)
ACTIV_GAP = 0.9      # between the units' Activ: room for the VIN strap's Via1/Via2 stack on the rail
BUS_GAP = 1.2        # from the dummy rows to the buses
PAD_GAP = 0.6        # from the VIN bus to the pins above it
MIN_STRAP = 0.5      # narrowest strap drawn, whatever its current
UTILISATION = 0.8    # straps and cut arrays sized for at most this share of the derated limit


@dataclass
class PassLayout:
    block: draw.Block
    straps: dict = field(default_factory=dict)    # {"segments": [...], "vias": [...]} (cell coordinates)
    ports: dict = field(default_factory=dict)     # {net: Rect on Metal4 where the port is labelled}


def grid_shape(n, unit_w, unit_h):
    """(rows, cols) with rows * cols == n whose array, dummy ring included, is nearest to square.
    Raises ValueError for an n no grid of aspect 3:1 or better holds (a prime n above 3)."""
    best = None
    for rows in range(1, n + 1):
        if n % rows:
            continue
        cols = n // rows
        w, h = (cols + 2) * unit_w, (rows + 2) * unit_h
        aspect = max(w, h) / min(w, h)
        if best is None or aspect < best[0] - 1e-9:
            best = (aspect, rows, cols)
    if best[0] > 3.0:
        raise ValueError(f"n_pass = {n}: no rows x cols grid of it is within 3:1 (best {best[1]} x "
                         f"{best[2]}, {best[0]:.1f}:1); choose an n_pass with a near-square factor pair")
    return best[1], best[2]


class PassArray:
    def __init__(self, unit_p, n, imax, limits):
        """unit_p: design.yaml pass_unit; n: working units; imax: A; limits:
        gapass.layout_check.Limits (spec.yaml current_density, derated)"""
        self.unit = PassUnit(unit_p)
        self.dummy = Dummy("pmos", unit_p)
        self.n, self.imax_ma, self.lim = int(n), imax * 1e3, limits
        self.i_unit = self.imax_ma / self.n

    def devices(self, d, g, s, b):
        """The N units (P1..PN) and the dummies (PD1..), which are the same device tied to b."""
        rows, cols = self.shape()
        devs = []
        for k in range(self.n):
            devs += self.unit.devices(k + 1, d, g, s, b)
        for k in range((rows + 2) * (cols + 2) - self.n):
            devs += self.dummy.devices(f"PD{k + 1}", b, "pass_dummy", sd=d)
        return devs

    def shape(self):
        """(rows, cols) of the working units, chosen at the narrowest straps' pitch."""
        return grid_shape(self.n, max(self.activ_w() + ACTIV_GAP, 2 * MIN_STRAP + 2 * M3_GAP), ROW_PITCH)

    def activ_w(self):
        """The unit PCell's Activ width: ng gates at a pitch of l + 0.38 (contact strip 0.16, its
        0.07 Cont-to-gate spaces, 0.15 between...) and 0.3 of end diffusion; layout() checks it
        against the PCell drawn."""
        return round(self.unit.ng * (self.unit.l + 0.38) + 0.3, 4)

    # --- sizing from current ---------------------------------------------------------------
    def width_for(self, layer, current_ma):
        """Strap width carrying current_ma at UTILISATION of the derated limit (>= MIN_STRAP, a
        wide line in every metal's rule)."""
        w = current_ma / (self.lim.metal(layer, 1.0) * UTILISATION)
        return max(MIN_STRAP, math.ceil(w / 0.05 - 1e-9) * 0.05)

    def pitch_x(self):
        """Column pitch: the unit and its gap, or two Metal3 straps (VOUT over the unit, VIN in the
        gap) with their spaces, whichever is wider."""
        w3 = self.width_for("Metal3", self.shape()[0] * self.i_unit)
        return math.ceil(max(self.activ_w() + ACTIV_GAP, 2 * w3 + 2 * M3_GAP) / 0.05 - 1e-9) * 0.05

    # --- layout --------------------------------------------------------------------------
    def layout(self, ly, d, g, s, b, fault=None):
        rows, cols = self.shape()
        px, py = self.pitch_x(), ROW_PITCH
        unit_blk = self.unit.layout(ly, 1, d, g, s, b, ext=0.0)
        dum_blk = self.dummy.layout(ly, "PD", b, "pass_dummy", ext=0.0, sd=d)
        dstrap = next(q.pad for q in dum_blk.pins if q.net == d)     # the dummy's S/D strap
        cell = ly.create_cell("pass_array")
        gpad = next(q.pad for q in unit_blk.pins if q.net == g)      # gate strip (Metal1)
        dpad = next(q.pad for q in unit_blk.pins if q.net == d)      # drain strap (Metal2)
        rail = next(q.pad for q in unit_blk.pins if q.net == s)      # source rail (Metal1)
        pc = unit_blk.cell.layout().cell(next(unit_blk.cell.each_inst()).cell_index)
        act_w = max(r.x2 for r in draw._shapes(pc, "Activ"))
        if abs(act_w - self.activ_w()) > 1e-6:
            raise RuntimeError(f"pass unit PCell Activ {act_w} um wide, PassArray.activ_w() says {self.activ_w()}")
        ucx = act_w / 2
        seg, vias = [], []

        def rec(kind, net, layer, r, current, what, axis=None):
            e = {"net": net, "layer": layer, "rect": [round(v, 4) for v in (r.x1, r.y1, r.x2, r.y2)],
                 "current_mA": round(current, 6), "what": what}
            if kind == "segment":
                e["axis"] = axis
                seg.append(e)
            else:
                vias.append(e)

        # units: (row, col) over the (rows + 2) x (cols + 2) grid; the outer ring is dummies
        R, C = rows + 2, cols + 2
        dev_names = iter(range(1, self.n + 1))
        dum_names = iter(range(1, R * C - self.n + 1))
        placed = []
        for r in range(R):
            for c in range(C):
                x, y = c * px, r * py
                working = 0 < r < R - 1 and 0 < c < C - 1
                blk = unit_blk if working else dum_blk
                if fault == "dummy_gap" and (r, c) == (0, C // 2):
                    continue    # one dummy of the ring not drawn (the schematic keeps it)
                cell.insert(draw.db.CellInstArray(blk.cell.cell_index(),
                                                  draw.db.Trans(draw.db.Point(draw.um(x), draw.um(y)))))
                placed.append((r, c, working, next(dev_names) if working else next(dum_names)))
        x_last = (C - 1) * px + act_w
        # rails: one per row, the full row (all VIN); the left dummies' tie bars reach further left
        dum_rail = next(q.pad for q in dum_blk.pins if q.net == b)
        for r in range(R):
            box(cell, "Metal1", Rect(dum_rail.x1, rail.y1 + r * py, x_last, rail.y2 + r * py))
        # every row: one drain strap (VOUT) over the whole row, dummies' S/D included; working
        # rows: a gate line across the working units
        x_w1, x_w2 = px, (C - 2) * px
        for r in range(R):
            y = r * py
            box(cell, "Metal2", Rect(dstrap.x1, dpad.y1 + y, (C - 1) * px + dstrap.x2, dpad.y2 + y))
        for r in range(1, R - 1):
            y = r * py
            box(cell, "Metal1", Rect(x_w1 + gpad.x1, gpad.y1 + y, x_w2 + gpad.x2, gpad.y2 + y))
        # the gate spine left of the array, joined by a Metal2 stub to every gate line
        spine_x = dum_rail.x1 - 0.6
        for r in range(1, R - 1):
            y = r * py
            v = Rect(x_w1 + gpad.x1, gpad.y1 + y, x_w1 + gpad.x1 + 0.4, gpad.y2 + y)
            via_array(cell, "Metal1", v)
            box(cell, "Metal2", Rect(spine_x - 0.25, v.y1, v.x2, v.y2))
        # VOUT straps (over each working column) and VIN straps (in each gap beside a working unit)
        col_ma = rows * self.i_unit
        wv = self.width_for("Metal3", col_ma)
        wi = self.width_for("Metal3", col_ma)
        bus_ma = math.ceil(cols / 2) * col_ma                   # the larger side of the port
        wb = self.width_for("Metal4", bus_ma)
        # fault hook narrow_strap: the VOUT bus drawn at half its width, past the limit since the
        # sizing fills more than half of it (UTILISATION; a bus at MIN_STRAP would hide it)
        wb_drawn = wb / 2 if fault == "narrow_strap" else wb
        if fault == "narrow_strap" and bus_ma <= self.lim.metal("Metal4", wb / 2):
            raise ValueError("narrow_strap: the VOUT bus at half width still carries its current; "
                             "the fault would not be past the limit")
        y_bot_unit = -1.1                                        # below the bottom dummy row
        vout_bus = Rect(0.0, y_bot_unit - BUS_GAP - wb_drawn, x_last, y_bot_unit - BUS_GAP)
        vin_bus_y1 = (R - 1) * py + 5.7 + BUS_GAP
        vin_bus = Rect(0.0, vin_bus_y1, x_last, vin_bus_y1 + wb)
        box(cell, "Metal4", vout_bus)
        box(cell, "Metal4", vin_bus)
        vout_x = [c * px + ucx for c in range(1, C - 1)]
        vin_x = [c * px + act_w + (px - act_w) / 2 for c in range(0, C - 1)]
        for k, cx in enumerate(vout_x):
            st = Rect(cx - wv / 2, vout_bus.y1, cx + wv / 2, (R - 1) * py + dpad.y2)
            box(cell, "Metal3", st)
            rec("segment", d, "Metal3", Rect(st.x1, vout_bus.y2, st.x2, py + dpad.y1), col_ma,
                f"VOUT strap, column {k + 1}", "y")
            jv = Rect(st.x1, vout_bus.y1, st.x2, vout_bus.y2)
            via_array(cell, "Metal3", jv)
            rec("via", d, "Via3", jv, col_ma, f"VOUT strap {k + 1} to the VOUT bus")
            for r in range(R):
                y = r * py
                v = Rect(max(st.x1, cx - ucx + dpad.x1), dpad.y1 + y, min(st.x2, cx - ucx + dpad.x2), dpad.y2 + y)
                via_array(cell, "Metal2", v)
                if 0 < r < R - 1:
                    rec("via", d, "Via2", v, self.i_unit, f"unit r{r} c{k + 1} drain strap to its VOUT strap")
        for k, cx in enumerate(vin_x):
            st = Rect(cx - wi / 2, py + rail.y1, cx + wi / 2, vin_bus.y2)
            box(cell, "Metal3", st)
            share = col_ma if 0 < k < len(vin_x) - 1 else col_ma / 2
            rec("segment", s, "Metal3", Rect(st.x1, (R - 2) * py + rail.y2, st.x2, vin_bus.y1), share,
                f"VIN strap, gap {k}", "y")
            jv = Rect(st.x1, vin_bus.y1, st.x2, vin_bus.y2)
            via_array(cell, "Metal3", jv)
            rec("via", s, "Via3", jv, share, f"VIN strap {k} to the VIN bus")
            for r in range(1, R - 1):
                y = r * py
                v = Rect(st.x1, rail.y1 + y, st.x2, rail.y2 + y)
                via_array(cell, "Metal1", v)
                box(cell, "Metal2", v)
                via_array(cell, "Metal2", v)
                per = self.i_unit if 0 < k < len(vin_x) - 1 else self.i_unit / 2
                rec("via", s, "Via1", v, per, f"rail r{r} to VIN strap {k}")
                rec("via", s, "Via2", v, per, f"rail r{r} pad to VIN strap {k}")
        # per working unit: the rail from its centre to the strap each side, its contacts, Via1s
        strips = sorted({(q.x1, q.x2) for q in draw._shapes(pc, "Metal1")})
        for r in range(1, R - 1):
            for c in range(1, C - 1):
                x, y = c * px, r * py
                for side, xs in (("left", (vin_x[c - 1], x + ucx)), ("right", (x + ucx, vin_x[c]))):
                    rec("segment", s, "Metal1", Rect(min(xs), rail.y1 + y, max(xs), rail.y2 + y),
                        self.i_unit / 2, f"rail r{r} c{c}, {side} half", "x")
                for i, (sx1, sx2) in enumerate(strips):
                    inside = Rect(x + sx1, y, x + sx2, y + self.unit.w / self.unit.ng)
                    net, cur = (d, self.i_unit / ((len(strips) - 1) // 2 or 1)) if i % 2 else \
                        (s, self.i_unit / ((len(strips) + 1) // 2))
                    rec("via", net, "Cont", inside, cur, f"unit r{r} c{c} strip {i} contacts")
                    if i % 2:
                        v = Rect(x + (sx1 + sx2) / 2 - 0.13, y + dpad.y1, x + (sx1 + sx2) / 2 + 0.13, y + dpad.y2)
                        rec("via", d, "Via1", v, cur, f"unit r{r} c{c} drain strip {i} to its strap")
        # buses: the port over the middle column; each side carries its columns
        mid = len(vout_x) // 2
        port_x = vout_x[mid]
        left_ma = mid * col_ma
        right_ma = (len(vout_x) - mid - 1) * col_ma
        for name, bus, net, px_, l_ma, r_ma in (
                ("VOUT bus", vout_bus, d, port_x, left_ma, right_ma),
                ("VIN bus", vin_bus, s, None, None, None)):
            if net == s:
                kin = len(vin_x) // 2
                px_ = vin_x[kin]
                # the straps left of the port feed the columns left of it, and so on
                l_ma = sum((col_ma if 0 < k < len(vin_x) - 1 else col_ma / 2) for k in range(kin))
                r_ma = sum((col_ma if 0 < k < len(vin_x) - 1 else col_ma / 2) for k in range(kin + 1, len(vin_x)))
            if l_ma > 0:
                rec("segment", net, "Metal4", Rect(bus.x1, bus.y1, px_, bus.y2), l_ma, f"{name}, left of the port", "x")
            if r_ma > 0:
                rec("segment", net, "Metal4", Rect(px_, bus.y1, bus.x2, bus.y2), r_ma, f"{name}, right of the port", "x")
        vin_port_x = vin_x[len(vin_x) // 2]
        ports = {d: Rect(port_x - 0.5, vout_bus.y1, port_x + 0.5, vout_bus.y2),
                 s: Rect(vin_port_x - 0.5, vin_bus.y1, vin_port_x + 0.5, vin_bus.y2)}
        # NWell over the whole array (all bodies VIN)
        nw = [w for w in unit_blk.nwell]
        box(cell, "NWell", Rect(min(w.x1 for w in nw), min(w.y1 for w in nw),
                                (C - 1) * px + max(w.x2 for w in nw), (R - 1) * py + max(w.y2 for w in nw)))
        # pins at the top edge: gate spine, the VIN strap at the port carried on, the VOUT sense line
        pin_y1 = vin_bus.y2 + PAD_GAP
        pin_y2 = pin_y1 + 0.8
        box(cell, "Metal2", Rect(spine_x - 0.25, py + gpad.y1, spine_x + 0.25, pin_y2))
        gate_pad = Rect(spine_x - 0.25, pin_y1, spine_x + 0.25, pin_y2)
        vin_pad = Rect(vin_port_x - wi / 2, vin_bus.y1, vin_port_x + wi / 2, pin_y2)
        box(cell, "Metal3", vin_pad)
        # sense: Via4 on the VOUT bus at the port, Metal5 up, Via4/Metal4/Via3 to a Metal3 pad
        sx = port_x
        s_lo = Rect(sx - 0.3, vout_bus.y1, sx + 0.3, vout_bus.y2)
        via_array(cell, "Metal4", s_lo)
        s_hi = Rect(sx - 0.3, pin_y1, sx + 0.3, pin_y2)
        box(cell, "Metal5", Rect(sx - 0.3, vout_bus.y1, sx + 0.3, pin_y2))
        box(cell, "Metal4", s_hi)
        via_array(cell, "Metal4", s_hi)
        via_array(cell, "Metal3", s_hi)
        box(cell, "Metal3", s_hi)
        pins = [draw.Pin(g, spine_x, "Metal2", gate_pad),
                draw.Pin(s, vin_port_x, "Metal3", Rect(vin_pad.x1, pin_y1, vin_pad.x2, pin_y2), wi),
                draw.Pin(d, sx, "Metal3", s_hi, 0.6)]
        devs = self.devices(d, g, s, b)
        # fault hook gs_short: the unit's gate-to-source bar, at a working unit near the middle
        mark = unit_blk.marks["gate_to_source"].moved((C // 2) * px, (R // 2) * py)
        blk = draw.Block(cell, pins, devices=devs, marks={"gate_to_source": mark})
        return PassLayout(blk, {"segments": seg, "vias": vias}, ports)
