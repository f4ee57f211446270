"""The hand analysis's small-signal model (gapass.hand, module docstring items 1-3 and 7): the EA's
Gm and output resistance at one state (ea_parts), and the nodal model of the gate and VOUT built on
it (class Loop: T(f), the open-loop feed-forward H_ff(f) from VIN, Zout(f), the local Rz-Cc pair),
with the rows read from it: loop gain, dominant pole, UGF, phase margin and its split into T's
factors, damping through the bench's own Zout reader (q_loop), and PSRR (q_psrr). wl and par are the
device-ratio and parallel-resistance helpers the formulas share."""
import math

import numpy as np

F_GRID = np.logspace(0, 10, 2001)      # Hz: the model's grid (10 decades, 200 a decade)


def wl(dev):
    return dev["w"] * dev["m"] / dev["l"]


def par(*r):
    return 1.0 / sum(1.0 / x for x in r)


# --------------------------------------------------------------------------------------------
# 1 EA gain: the EA's small-signal parts
# --------------------------------------------------------------------------------------------

def ea_parts(x, st, nosplit_scale=None):
    """(Gm, R_EA, parts) of the EA at state st; nosplit_scale = 1/(1-s) predicts the EA without the
    splitting sources from the same .op."""
    o = lambda n, f: x.op(st, n, f)
    k = nosplit_scale or 1.0
    g_split = 0.0 if nosplit_scale else 1.0       # the splitter's gds leaves with the splitter
    gy = k * (o("EA4", "gm") + o("EA4", "gds")) + g_split * o("EAS2", "gds") + o("EA2", "gds")
    gx = k * (o("EA3", "gm") + o("EA3", "gds")) + g_split * o("EAS1", "gds") + o("EA1", "gds")
    mirror = wl(x.devs["EA8"]) / wl(x.devs["EA7"])
    gm2 = (o("EA1", "gm") + o("EA2", "gm")) / 2
    gm_ea = gm2 / 2 * (k * o("EA6", "gm") / gy + mirror * k * o("EA5", "gm") / gx)
    ro6 = 1 / (k * o("EA6", "gds"))
    ro8, ro8c = 1 / (k * o("EA8", "gds")), 1 / (k * o("EA8C", "gds"))
    # the cascode's gm taken as sqrt(I) (it leaves weak inversion as its current grows: gm/Id 20 -> 12 /V
    # in the no-split variant of dll-2mA)
    r_down = ro8 + ro8c + math.sqrt(k) * (o("EA8C", "gm") + o("EA8C", "gmb")) * ro8c * ro8
    return gm_ea, par(ro6, r_down), dict(gy=gy, gx=gx, mirror=mirror, gm2=gm2, ro6=ro6, r_down=r_down)


# --------------------------------------------------------------------------------------------
# 2-3, 7 the loop: nodal model
# --------------------------------------------------------------------------------------------

class Loop:
    """The hand model of one state: T(f), H_ff(f) (VIN to VOUT, loop open), Zout(f)."""

    def __init__(self, x, st, a_ea):
        o = lambda n, f: x.op(st, n, f)
        self.st = st
        gm_ea, r_ea, parts = ea_parts(x, st)
        self.r_ea = a_ea / gm_ea          # R_EA from the (possibly planted) gain, Gm held
        self.gm_ea = gm_ea
        self.parts = parts
        p = x.passes
        self.n = len(p)
        self.gm_p = sum(o(n, "gm") for n in p)
        self.gds_p = sum(o(n, "gds") for n in p)
        self.c_gvin = sum(o(n, "cgg") + o(n, "cgsol") for n in p)
        self.c_gd = sum(o(n, "cgdol") + o(n, "cdg") for n in p)
        self.c_jd = sum(o(n, "cjd") for n in p)
        self.c_ea = o("EA6", "cjd") + o("EA6", "cgdol") + o("EA8C", "cjd") + o("EA8C", "cgdol")
        self.c_g = self.c_gvin + self.c_ea
        self.cc, self.rz = x.c("CC"), x.r(["Z"])
        self.c_out, self.cff = x.c("CO"), x.c("CFF")
        self.c_fb = o("EA2", "cgg") + o("EA2", "cgsol") + o("EA2", "cgdol")
        self.rt, self.rb = x.r(x.top), x.r(x.bot)
        self.beta0 = self.rb / (self.rt + self.rb)
        self.r_out = par(self.rt + self.rb, 1 / self.gds_p)
        net = lambda name, pin: x.devs[name]["nets"][pin]
        self.c_y, self.c_x = x.cap_on(st, net("EA4", 0)), x.cap_on(st, net("EA3", 0))
        self.gy, self.gx, self.mirror = parts["gy"], parts["gx"], parts["mirror"]
        self.gm5, self.gm6 = o("EA5", "gm"), o("EA6", "gm")
        self.gm2 = parts["gm2"]
        # the x path's wide-swing mirror: EA5 drives ea_z, EAR on to ea_zb (EA7's gate), EA7 sinks it
        self.gm7, self.r_ear = o("EA7", "gm"), x.r(["EAR"])
        self.c_z, self.c_zb = x.cap_on(st, net("EA5", 0)), x.cap_on(st, net("EA7", 1))
        self.gds1, self.gds2, self.gds6 = o("EA1", "gds"), o("EA2", "gds"), o("EA6", "gds")
        self.gm_s1, self.gm_s2, self.gm_t = o("EAS1", "gm"), o("EAS2", "gm"), o("EAT", "gm")
        self.gds5, self.gds_t = o("EA5", "gds"), o("EAT", "gds")
        # EA5's cascode EA5C (body VIN) and the diode stack EAB1/EAB2 (the second's body at VIN)
        # with its sink EABN from nbias, which set EA5C's gate ea_cb
        self.g_c = o("EA5C", "gm") + o("EA5C", "gmb") + o("EA5C", "gds")
        self.gm_c, self.gmb_c = o("EA5C", "gm"), o("EA5C", "gmb")
        self.r_stack = 1 / (o("EAB1", "gm") + o("EAB1", "gds")) + 1 / (o("EAB2", "gm") + o("EAB2", "gmb")
                                                                     + o("EAB2", "gds"))
        self.gm_k, self.gds_k = o("EABN", "gm"), o("EABN", "gds")
        # the tail node: the pair's gm + gmb and every gds on it (the pair's drains, EAT's)
        self.g_tail = sum(o(n, "gm") + o(n, "gmb") + o(n, "gds") for n in ("EA1", "EA2")) + self.gds_t
        n_net, p_net = net("EAT", 1), net("EAS1", 1)
        # H_ff: the capacitance on x and y split by where its other plate goes: to a node that
        # follows VIN (VIN, pbias, the pass gate, x, y) or to one held (VSS, VREF, fb, z, ...)
        follow = {"VIN", p_net, x.inp["gate_net"], net("EA3", 0), net("EA4", 0)}
        self.c_y0, self.c_y1 = x.cap_split(st, net("EA4", 0), follow)
        self.c_x0, self.c_x1 = x.cap_split(st, net("EA3", 0), follow)
        rip = x.inp.get("ripple", {}).get(st)
        if rip:      # the bias lines' own ripple at f_psrr, loop closed (the bias cell's supply rejection)
            self.ripple = (complex(*rip[p_net]), complex(*rip[n_net]))
        else:        # bias lines held: pbias follows VIN, nbias still
            self.ripple = (1.0, 0.0)

    def admittances(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gt, gb = 1 / self.rt, 1 / self.rb
        y_div = (gt + s * self.cff) * (gb + s * self.c_fb) / (gt + gb + s * (self.cff + self.c_fb))
        beta = (gt + s * self.cff) / (gt + gb + s * (self.cff + self.c_fb))
        y_g = 1 / self.r_ea + s * self.c_g
        y_m = s * self.cc / (1 + s * self.rz * self.cc) + s * self.c_gd
        y_o = self.gds_p + y_div + s * (self.c_out + self.c_jd)
        gm = self.gm2 / 2 * (self.gm6 / (self.gy + s * self.c_y)
                             + self.mirror * self.gm5 / (self.gx + s * self.c_x) * self.mirror_h(s))
        det = (y_g + y_m) * (y_o + y_m) + y_m * (self.gm_p - y_m)
        return s, beta, y_g, y_m, y_o, gm, det

    def mirror_h(self, s):
        """i(EA7)/i(EA5) of the x path's mirror: ea_z (C_z) and ea_zb (C_zb) joined by EAR, EA7's gm
        on ea_zb: 1/(1 + s (C_zb + C_z (1 + R gm7))/gm7 + s^2 R C_z C_zb/gm7)."""
        r, g = self.r_ear, self.gm7
        return 1 / (1 + s * (self.c_zb + self.c_z * (1 + r * g)) / g + s * s * r * self.c_z * self.c_zb / g)

    def t(self, f):
        s, beta, y_g, y_m, y_o, gm, det = self.admittances(f)
        return gm * beta * (self.gm_p - y_m) / det

    def supply_parts(self, f):
        """(a_t, u_x, u_y, i5, j_g, j_o) per volt of VIN at f (gapass.hand's module doc, item 7)."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        a_p, a_n = self.ripple          # measured at f_psrr: h_ff is meant at that frequency
        # the tail node: the pair's drains sit on x and y, which follow VIN (within 2 %), so their
        # gds lift it against the pair's gm + gmb; the tail current then moves by EAT's gm times
        # nbias's ripple and EAT's gds times the tail's own
        a_t = (self.gds1 + self.gds2 - self.gm_t * a_n) / self.g_tail
        i_cm = (self.gm_t * a_n + self.gds_t * a_t) / 2
        # each EA node's Vsg ripple u/v_in: half the tail's current ripple, less the splitter's gm
        # times pbias's shortfall (1 - a_p), plus the displacement current of the node's
        # capacitance to held nodes (CY on y), against the diode and splitter conductance to VIN
        # and all of the node's capacitance
        u_y = (i_cm - self.gm_s2 * (1 - a_p) + s * self.c_y0) / (self.gy - self.gds2 + s * (self.c_y0 + self.c_y1))
        u_x = (i_cm - self.gm_s1 * (1 - a_p) + s * self.c_x0) / (self.gx - self.gds1 + s * (self.c_x0 + self.c_x1))
        # EA5 (x path): its Vsg moves by u_x; its drain ea_m is held by the cascode EA5C, whose gate
        # ea_cb hangs the diode stack below VIN (a_cb: the sink's current ripple, EABN's gm times
        # nbias's ripple and its gds times ea_cb's own, across the stack's 1/gm), so EA5's Vsd moves
        # by 1 - a_m only; EA5C's drain ea_z is held (the mirror's input, R_EAR + 1/gm7 to ground,
        # against the cascode's output resistance)
        a_cb = (1 - self.gm_k * a_n * self.r_stack) / (1 + self.gds_k * self.r_stack)
        a_m = (self.gm5 * u_x + self.gds5 + self.gm_c * a_cb + self.gmb_c) / (self.g_c + self.gds5)
        i5 = self.gm5 * u_x + self.gds5 * (1 - a_m)
        j_g = self.gds6 + self.gm6 * u_y - self.mirror * i5 * self.mirror_h(s) + s * self.c_gvin
        j_o = self.gm_p + self.gds_p + s * self.c_jd
        return a_t, u_x, u_y, i5, j_g, j_o

    def h_ff(self, f):
        s, beta, y_g, y_m, y_o, gm, det = self.admittances(f)
        *_, j_g, j_o = self.supply_parts(f)
        return ((y_g + y_m) * j_o - (self.gm_p - y_m) * j_g) / det

    def gate_ff(self, f):
        """v_g/v_in with the loop open as in h_ff."""
        s, beta, y_g, y_m, y_o, gm, det = self.admittances(f)
        *_, j_g, j_o = self.supply_parts(f)
        return ((y_o + y_m) * j_g + y_m * j_o) / det

    def zout(self, f):
        s, beta, y_g, y_m, y_o, gm, det = self.admittances(f)
        return (y_g + y_m) / (det * (1 + self.t(f)))

    def local_pair(self):
        """(wn [rad/s], zeta, a0, a1, a2) of the local Rz-Cc loop (gapass.hand's module doc, item 3)."""
        cg, co = self.c_g, self.c_out + self.c_jd + self.cff
        go, cm, cgd, rzcc = 1 / self.r_out, self.cc + self.c_gd, self.c_gd, self.rz * self.cc
        a0 = cg * go + cm * (go + self.gm_p)
        a1 = cg * co + cm * (cg + co) + rzcc * cg * go + rzcc * cgd * (go + self.gm_p)
        a2 = rzcc * (cg * co + cgd * (cg + co))
        return math.sqrt(a0 / a2), a1 / (2 * math.sqrt(a0 * a2)), a0, a1, a2


def crossing(f, t):
    from .loopgain import crossover
    return crossover(f, t)


def q_loop(x, a_ea):
    inp = x.inp
    loops = {}
    for st in ("noload", "imax"):
        lp = Loop(x, st, a_ea[st])
        loops[st] = lp
        sim = inp["loop"][st]
        t0 = x.h(f"t0_{st}", a_ea[st] * lp.gm_p * lp.r_out * lp.beta0)
        x.row(f"t0_{st}", f"loop gain T0 = A_EA gm_p R_out beta, {st}", "", t0, sim["t0"])
        cm = lp.cc + lp.c_gd
        p1 = x.h(f"p1_{st}", 1 / (2 * math.pi * lp.r_ea * (lp.c_g + cm * (1 + lp.gm_p * lp.r_out))))
        x.row(f"p1_{st}", f"dominant pole p1 (gate, Miller), {st}", "kHz", p1, sim["f3db"])
        t = lp.t(F_GRID) * x.scale.get(f"t0_{st}", 1.0)
        ugf, pm = crossing(F_GRID, t)
        ugf = x.h(f"ugf_{st}", ugf)
        x.row(f"ugf_{st}", f"unity-gain frequency (nodal model), {st}", "MHz", ugf, sim["ugf"])
        x.row(f"ugf1_{st}", "  first-order beta Gm/(2 pi C_M)", "MHz",
              lp.beta0 * lp.gm_ea / (2 * math.pi * cm), sim["ugf"],
              note="misses the CY roll-off of the y half and the x mirror pole, both below 3 UGF")
        x.row(f"gbw_{st}", "  product form T0 p1", "MHz", t0 * p1, sim["ugf"],
              note="the one-pole slope carried to UGF")
        # PM: 180 + arg T at the (possibly planted) UGF
        ph = np.degrees(np.unwrap(np.angle(lp.t(np.append(F_GRID[F_GRID < ugf], ugf)))))
        pm = x.h(f"pm_{st}", 180.0 + ph[-1])
        x.row(f"pm_{st}", f"phase margin (nodal model), {st}", "deg", pm, sim["pm"])
        for name, deg in pm_terms(lp, ugf):
            x.row(f"pm_term_{len(x.rows)}", f"  at UGF: {name}", "deg", deg, None)
        wn, zeta, *_ = lp.local_pair()
        peaks = inp["zout_peaks"][st]
        near = min(peaks, key=lambda p: abs(math.log(p[0] * 2 * math.pi / wn))) if peaks else None
        near = near if near and abs(math.log(near[0] * 2 * math.pi / wn)) < math.log(3) else None
        x.row(f"local_wn_{st}", "  local Rz-Cc loop wn/(2 pi) (closed form) vs nearest Zout peak", "MHz",
              wn / (2 * math.pi), near[0] if near else None,
              note="EA output open: not the closed-loop pair, which the regulation loop still moves")
        x.row(f"local_zeta_{st}", "  local Rz-Cc loop zeta (closed form) vs that peak's zeta", "",
              zeta, near[1] if near else None, note="as above")
        zeta_cl = x.h(f"damping_{st}", zout_reading(lp))
        x.row(f"damping_{st}", f"damping (least zeta of the model's Zout peaks), {st}", "", zeta_cl,
              inp["bench"]["typical"][f"damping_{st}"])
    return loops


_ZOUT_READ = {}


def zout_reading(lp):
    """The bench's own reading of damping (gapass.damping) applied to the model's Zout, on the
    bench's frequency grid (remembered per model: a rational fit takes seconds, and most plants
    leave the model as it is)."""
    key = (lp.st, lp.r_ea, lp.gm_p, lp.c_g, lp.cc, lp.rz, lp.c_y, lp.gm_ea)
    if key not in _ZOUT_READ:
        _ZOUT_READ[key] = _zout_reading(lp)
    return _ZOUT_READ[key]


def _zout_reading(lp):
    from . import damping
    from .loopgain import AC_FMIN, LOOP_FMAX
    ppd = getattr(damping, "ZOUT_PPD", 40)
    f = np.logspace(math.log10(AC_FMIN), math.log10(LOOP_FMAX), int(round(ppd * math.log10(LOOP_FMAX / AC_FMIN))) + 1)
    read = getattr(damping, "zout_damping", None) or damping.half_power_damping
    return read(f, lp.zout(f))


def pm_terms(lp, ugf):
    """[(what, phase in deg at UGF)]: the model's T split into its three factors, each's phase
    against its own low-frequency value (exact: PM = 90 + their sum, less the dominant pole's
    residual atan(p1/UGF)), with the poles and zeros each holds (closed forms) named."""
    f = np.array([ugf, 1e-3])
    s_, beta, y_g, y_m, y_o, gm, det = lp.admittances(f)
    plant = (lp.gm_p - y_m) / det
    deg = lambda v: float(np.degrees(np.angle(v[0] / v[1])))
    wn, zeta, *_ = lp.local_pair()
    rz_net = lp.rz - 1 / lp.gm_p
    z = 1 / (2 * math.pi * lp.cc * abs(rz_net))
    f_y = (lp.gy - lp.gds2) / (2 * math.pi * lp.c_y)
    f_m = lp.gm7 / (2 * math.pi * (lp.c_zb + lp.c_z * (1 + lp.r_ear * lp.gm7)))
    zf = 1 / (2 * math.pi * lp.rt * lp.cff)
    pf = 1 / (2 * math.pi * par(lp.rt, lp.rb) * (lp.cff + lp.c_fb))
    mhz = lambda v: f"{v / 1e6:.3g} MHz"
    return [
        (f"EA Gm (y half behind CY from {mhz(f_y)}, x half behind its mirror pole at {mhz(f_m)})", deg(gm)),
        (f"feedback beta (Cff zero {mhz(zf)}, pole {mhz(pf)})", deg(beta)),
        (f"Miller stage + 90 (local pair {mhz(wn / (2 * math.pi))} zeta {zeta:.2f}; Rz-Cc zero "
         f"{mhz(z)} {'LHP' if rz_net > 0 else 'RHP'})", deg(plant) + 90.0),
    ]


def q_psrr(x, loops):
    inp = x.inp
    f = float(inp["psrr_hz"])
    lp = loops["imax"]
    h = lp.h_ff(f) / (1 + lp.t(f))
    att = x.h("psrr", 1 / abs(h))
    sim_db = inp["bench"]["typical"]["psrr_at_100k"]
    x.row("psrr", f"PSRR at {f / 1e3:g} kHz, Imax: |1+T|/|H_ff| (dB; ratio linear)", "dB",
          20 * math.log10(att), sim_db)
    x.rows[-1]["ratio"] = att / 10 ** (sim_db / 20)
    x.row("psrr_t", f"  |T| at {f / 1e3:g} kHz (model)", "dB", 20 * math.log10(abs(lp.t(f))), None)
    # the open-loop terms beside a direct .ac of the block with the EA's feedback input held
    # (hand_decks: its gate on L_BREAK / C_BREAK, the EA-to-pass break closed), for information
    direct = inp.get("h_ff", {}).get("imax", {})
    db = lambda v: 20 * math.log10(abs(v))
    sim = lambda k: complex(*direct[k]) if k in direct else None
    a_p, a_n = lp.ripple
    a_t, u_x, u_y, i5, _, _ = lp.supply_parts(f)
    h_ff, h_sim = lp.h_ff(f), sim("VOUT")
    x.row("psrr_ff", "  open-loop feed-forward |H_ff| (VIN->VOUT) vs .ac with the EA's fb input held", "dB",
          db(h_ff), db(h_sim) if h_sim else None, note="linear ratio; H_ff is a near-cancellation")
    if h_sim:
        x.rows[-1]["ratio"] = abs(h_ff) / abs(h_sim)
    vg, vg_sim = lp.gate_ff(f), sim(inp["gate_net"])
    x.row("psrr_gate", "  there: the pass device's Vsg ripple |1 - v_g/v_in| vs that .ac", "", abs(1 - vg),
          abs(1 - vg_sim) if vg_sim else None, note=f"v_g/v_in {vg.real:.4f}{vg.imag:+.4f}j"
          + (f" (.ac {vg_sim.real:.4f}{vg_sim.imag:+.4f}j)" if vg_sim else ""))
    x.row("psrr_an", "  input: nbias ripple |a_n| (.ac, loop closed)", "", abs(a_n), None,
          note=f"a_n {a_n.real:.4f}{a_n.imag:+.4f}j, pbias a_p {a_p.real:.4f}{a_p.imag:+.4f}j")
    x.row("psrr_i5", "  EA5's current ripple |i5/v_in|, gm5 u_x + gds5 (1 - a_m) (EA5C holds its drain)", "uA",
          abs(i5), None, note=f"gds5 {lp.gds5 * 1e9:.0f} nS (all of it without EA5C); tail node a_t {a_t.real:.4f}")
