"""The regulator: leaf cells put together into the schematic of record.

Pins VIN, VOUT, VREF, VSS. Internal nets: gate (EA output = pass gate), fb, nbias, pbias, cc_top."""
from .cells.pass_array import PassArray
from .cells.ea import ErrorAmp
from .cells.bias import Bias
from .cells.divider_segment import DividerSegment
from .cells.cap_unit import CapUnit
from .cells.divider import Divider
from .layout_check import Limits
from .design import load_design, load_spec
from .netlist import subckt

TOP = "ldo"


class Ldo:
    def __init__(self, size, params=None):
        self.size = size
        self.p = params if params is not None else load_design(size)
        self.name = f"{TOP}_{size.replace('-', '_')}"

    def devices(self):
        p = self.p
        devs = []
        devs += self.pass_array().devices("VOUT", "gate", "VIN", "VIN")
        devs += ErrorAmp(p["ea"]).devices("VIN", "VSS", "fb", "VREF", "gate", "nbias", "pbias")
        devs += Bias(p["bias"]).devices("VIN", "VSS", "VOUT", "nbias", "pbias")
        # The divider's chain (DT*, fb, DB*) and its two end dummies (cells/divider.py).
        devs += Divider(p["divider"]).devices()
        devs += CapUnit(p["cout"]).devices("CO", "VOUT", "VSS", "cout")
        # Miller compensation: Rz (a straight rhigh segment) in series with Cc, from the gate;
        # Rz moves Cc's right-half-plane zero into the left half plane, near crossover.
        devs += DividerSegment(p["rz"]).devices("Z", "gate", "cc_top", "VSS")
        devs[-1].role = "cc"
        devs += CapUnit(p["cc"]).devices("CC", "cc_top", "VOUT", "cc")
        # PSRR feed-forward: CY makes the EA's pull-up mirror node ea_y lag VIN ripple, so the
        # pull-up EA6 supplies from VIN the current that moves the gate (with Cc and the pass
        # Cgd) along with VIN; without it the EA must source it and PSRR at 100 kHz falls
        # to the loop gain there (design.yaml `cy` has the figures and their runs).
        devs += CapUnit(p["cy"]).devices("CY", "ea_y", "VSS", "cy")
        # Feed-forward: Cff across the top divider segments (fb on its top plate, TopMetal1, the
        # plate with the least capacitance to substrate). With Rt, Rb the top and bottom divider
        # it adds a left-half-plane zero at 1/(2 pi Rt Cff) and a pole at 1/(2 pi (Rt||Rb) Cff),
        # an octave apart at n_top = n_bottom: up to 19 deg of phase lead (the pole twice the
        # zero: Rt || Rb = Rt / 2), placed around the loop's crossover. It also keeps fb's wiring
        # capacitance to substrate from forming a pole with the divider. At 100 kHz Cff's
        # impedance is some hundred times Rt, so the DC and PSRR figures keep their values
        # (design.yaml `cff` has the figures and their runs).
        devs += CapUnit(p["cff"]).devices("CFF", "fb", "VOUT", "cff")
        return devs

    def pass_array(self):
        """The N pass units in their grid with the dummy ring, straps sized for this size's Imax."""
        return PassArray(self.p["pass_unit"], self.p["n_pass"], load_spec()["sizes"][self.size]["imax"],
                         Limits(load_spec()))

    def spice(self, flavor="ngspice"):
        return subckt(self.name, self.devices(), flavor)
