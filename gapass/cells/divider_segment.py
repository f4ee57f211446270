"""Divider segment: one straight rhigh resistor. n_top segments from VOUT to FB and n_bottom from FB
to VSS, all identical, set VOUT = VREF (n_top + n_bottom) / n_bottom. Straight segments (b=0) keep
LVS lengths exact."""
from ..netlist import Device
from . import draw


class DividerSegment:
    def __init__(self, p):
        self.w, self.l = float(p["w"]), float(p["l"])

    def devices(self, name, a, b, sub):
        return [Device(name, "rhigh", (a, b, sub), self.w, self.l, role="divider")]

    def layout(self, ly, name, a, b, sub, stretch=1.0):
        """The segment's rhigh. Returns (cell, bottom pad, top pad); cells/divider.py places and
        wires the segments. stretch != 1 draws the body that much longer than devices() says
        (a fault hook: the schematic keeps its length)."""
        (dev,) = self.devices(name, a, b, sub)
        return draw.rhigh(ly, dev.w, dev.l * stretch, name=dev.name.lower())
