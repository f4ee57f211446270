"""Cap unit: one cap_cmim (MIM between Metal5 and TopMetal1)."""
from ..netlist import Device
from . import draw

TAB = 2.5          # tab width (>= TM1.a 1.64 for the TopMetal1 tab)
REACH = 1.5        # how far below the Metal5 plate the pads sit (the island clear of the plate: M5.b)


class CapUnit:
    def __init__(self, p):
        self.w, self.l = float(p["w"]), float(p["l"])

    def devices(self, name, top, bottom, role):
        return [Device(name, "cmim", (top, bottom), self.w, self.l, role=role)]

    def layout(self, ly, name, top, bottom, role):
        """The cmim PCell (MIM at (0,0)-(w,l); its Metal5 plate 0.6 larger) with two Metal5 pads
        below it for the tiler's Metal5 drops: the bottom plate (Metal5, the CDL's second net) by a
        Metal5 tab on the left, the top plate (TopMetal1, the first net) by a TopMetal1 tab on the
        right through a TopVia1 onto a Metal5 island. LVS reads cmim terminals in order: top =
        TopMetal1."""
        (dev,) = self.devices(name, top, bottom, role)
        cell = ly.create_cell(f"cmim_{name.lower()}")
        pc = draw.pcell(ly, "cmim", w=draw.si(dev.w), l=draw.si(dev.l), m=1)
        cell.insert(draw.db.CellInstArray(pc.cell_index(), draw.db.Trans()))
        R = draw.Rect
        y_pad = -0.6 - REACH
        # bottom plate: a Metal5 tab down out of the plate
        bx = 1.0
        draw.box(cell, "Metal5", R(bx, y_pad - 1.0, bx + TAB, -0.5))
        bpad = R(bx, y_pad - 1.0, bx + TAB, y_pad)
        # top plate: TopMetal1 tab out of the plate -> TopVia1 -> Metal5 island
        tx = dev.w - 1.0 - TAB
        draw.box(cell, "TopMetal1", R(tx, y_pad - 1.0, tx + TAB, 2.0))
        island = R(tx, y_pad - 1.0, tx + TAB, y_pad + 0.6)
        draw.box(cell, "Metal5", island)
        draw.cut_array(cell, "TopVia1", island.grown(-0.42), draw.TV1, draw.TV1_SP)
        tpad = R(tx, y_pad - 1.0, tx + TAB, y_pad)
        pins = [draw.Pin(bottom, bpad.cx, "Metal5", bpad, 1.0), draw.Pin(top, tpad.cx, "Metal5", tpad, 1.0)]
        return draw.Block(cell, pins, devices=[dev])
