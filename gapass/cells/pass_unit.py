"""Pass unit: one sg13_lv_pmos of the pass device. N identical units in parallel form the pass device."""
from ..netlist import Device
from . import draw


class PassUnit:
    def __init__(self, p):
        self.w, self.l, self.ng = float(p["w"]), float(p["l"]), int(p["ng"])

    def devices(self, idx, d, g, s, b):
        return [Device(f"P{idx}", "pmos", (d, g, s, b), self.w, self.l, self.ng, role="pass")]

    def layout(self, ly, idx, d, g, s, b, ext=1.3, supply_w=1.0):
        """The unit's PMOS (from devices()) with gate bar, source rail merged with the NWell tap
        (source and body are both VIN), drain strap. The drain and source pins get 1 um drops and
        the strap/rail run `ext` past the device to hold them: they carry the load current
        (cells/pass_array.py draws them with ext 0 and joins rails and straps across its rows)."""
        (dev,) = self.devices(idx, d, g, s, b)
        blk = draw.mos(ly, dev.kind, dev.w, dev.l, dev.ng, dev.nets, name="pass", ext=ext,
                       supply_w=supply_w)
        blk.devices = [dev]
        return blk
