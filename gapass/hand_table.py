"""The hand analysis's table (gapass.hand): its bands, the context each formula writes its row into,
and the rendering.

BANDS holds, for every gated row, the band its ratio hand/simulated must lie in and why. Ctx carries one
analysis: the inputs (gapass.hand_decks) with the lookups the formulas share (operating-point fields,
measured rhigh and cap_cmim values, the capacitance on a net), the planted factors (Ctx.h, the hook of
tests/test_hand.py and --plant) and the rows (Ctx.row). misses() lists the gated rows outside their
band; render() prints the table, render_inputs() the devices' operating points beneath it. The
formulas themselves are in gapass.hand (its module docstring holds every equation) and
gapass.hand_loop (the EA's small-signal parts and the nodal loop model)."""
import math

# The bands: (lo, hi) around hand/simulated, and why. Every band spans at most a factor 2
# (hi <= 2 lo): whatever ratio inside it the design gives, twice or half of it lies outside, so a
# factor 2 in any one formula is caught (tests/test_hand.py plants 2 and 1/2 in each). The ratios
# quoted are dll-2mA's at typical (December 2026).
BANDS = {
    # EA gain: Gm and the output resistances straight from the .op; what is left out is second order
    # (the x path's mirror error, the cascode's loading by ro8). 1.01 at no load and Imax.
    "a_ea": ((0.75, 1.35), "small-signal gain over the .op: only second-order terms left out"),
    "a_ea_imax": ((0.75, 1.35), "as above, at the Imax bias of the EA's output"),
    # no-split: a prediction from the split .op, lambda held while the currents grow 1/(1-s) (4.5x)
    "a_ea_nosplit": ((0.7, 1.4), "predicted from the split .op: lambda held over a 1/(1-s) current step"),
    "boost": ((0.7, 1.4), "ratio of the two gains above"),
    # eq. (1) keeps only the output device with the smaller r_O (the paper's r_O9); ours cascodes the
    # pull-down (Rdown ~ 20 ro8), so that is the pull-up's ro6 (paper r_O7) and lambda9 is EA6's:
    # 2/(Vov2 lambda6) = gm2 ro6 Id6/Id2 (Id6 = Id2 without splitting), against Gm (ro6 || Rdown):
    # it reads 1 + ro6/Rdown, 1.15 at dll-2mA (EA8's lambda read 0.43). A resizing that moves it out
    # says the cascoded pull-down no longer leaves ro6 in charge: eq. (1) no longer describes the EA.
    "a_ea0": ((0.7, 1.4), "eq. (1) with the output device that sets r_O (EA6: the pull-down is cascoded)"),
    "t0_noload": ((0.75, 1.35), "A_EA gm_p R_out beta, each from the .op"),
    "t0_imax": ((0.75, 1.35), "as above"),
    "p1_noload": ((0.7, 1.4), "one-pole Miller estimate (Rz, the Cff lead and CY left out)"),
    "p1_imax": ((0.7, 1.4), "one-pole Miller estimate"),
    "ugf_noload": ((0.7, 1.4), "nodal model: UGF within ~10 % when every pole below 2 UGF is in it"),
    "ugf_imax": ((0.7, 1.4), "nodal model"),
    "pm_noload": ((0.8, 1.25), "nodal model: phase within ~10 deg (poles above 100 MHz left out)"),
    "pm_imax": ((0.8, 1.25), "nodal model"),
    "damping_noload": ((0.7, 1.4), "the model's closed-loop Zout, read by the bench's own reader"),
    "damping_imax": ((0.7, 1.4), "as above"),
    "dropout_ss": ((0.7, 1.4), "square-law triode, k from gds0 at the dropout bias (measured 0.98)"),
    "dropout_fs": ((0.7, 1.4), "as above"),
    "ib": ((0.7, 1.4), "bias equation over the .op, Rs measured alone"),
    "ib_tc": ((0.85, 1.2), "temperature ratio of the bias equation (Vgs by BN1's Vth shift; n held)"),
    "iq_bias": ((0.7, 1.4), "Ib and its PMOS mirror"),
    "iq_tail": ((0.7, 1.4), "drawn mirror ratio with lambda over the Vds difference"),
    "iq_ea_out": ((0.65, 1.3), "(1-s) of the half tail: a difference, its error grows by 1/(1-s)"),
    "iq_casc": ((0.7, 1.4), "drawn mirror ratio with lambda over the Vds difference (EABN's L 2 against BN1's 1)"),
    "iq_div": ((0.9, 1.1), "VREF/Rb with the segments measured alone"),
    "iq": ((0.75, 1.35), "sum of the branches"),
    "iq_hot": ((0.75, 1.35), "each branch with its own temperature ratio"),
    "vsg_ff": ((0.8, 1.25), "subthreshold slope from the unit's Id/gm at the EA's highest gate"),
    "vout_sigma": ((0.7, 1.4), "Pelgrom over the matched pairs; a 40-run sigma is itself +-11 % (1 sigma)"),
    # 0.92 at dll-2mA; H_ff alone 1.06 of its direct .ac (fb input held)
    "psrr": ((0.7, 1.4), "|vout/vin| compared linearly: nodal model with CY, EA5 under its cascode and the bias lines"),
}


class Ctx:
    """The inputs with the lookups the formulas share, for one analysis (one set of plants)."""

    def __init__(self, inp, scale=None):
        self.inp, self.scale = inp, dict(scale or {})
        self.devs = inp["devices"]
        self.el = inp["elements"]
        self.passes = [n for n, d in self.devs.items() if d["role"] == "pass"]
        self.top = sorted(n for n, d in self.devs.items() if d["role"] == "divider" and n.startswith("DT"))
        self.bot = sorted(n for n, d in self.devs.items() if d["role"] == "divider" and n.startswith("DB"))
        self.rows = []
        self.t_typ = str(int(inp["corners"]["typical"]["temp_c"]))
        self.t_hot = str(int(inp["corners"]["typ_hot"]["temp_c"]))

    def h(self, key, v):
        """A formula's value, with its planted factor (the test's hook)."""
        return v * self.scale.get(key, 1.0)

    def op(self, st, name, field):
        return self.inp["op"][st]["dev"][name][field]

    def r(self, names, t=None):
        """Sum of rhigh values (measured alone) at the typical temperature, or t ('hot')."""
        t = self.t_hot if t == "hot" else self.t_typ
        return sum(self.el["r"][n][t] for n in names)

    def c(self, name):
        return self.el["c"][name]

    def cap_on(self, st, net):
        """Capacitance on an internal net to AC ground: gates (cgg + overlaps) and drains (cjd) of the
        MOS on it, and the cap_cmim plates on it."""
        tot = 0.0
        for n, d in self.devs.items():
            if d["kind"] in ("nmos", "pmos"):
                o = self.inp["op"][st]["dev"][n]
                if d["nets"][1] == net:
                    tot += o["cgg"] + o["cgsol"] + o["cgdol"]
                if d["nets"][0] == net:
                    tot += o["cjd"]
            elif d["kind"] == "cmim" and net in d["nets"]:
                tot += self.c(n)
        return tot

    def cap_split(self, st, net, follow):
        """(C to held nodes, C to nodes in `follow`) on an internal net, the same elements as
        cap_on, each by where its other plate sits: a gate's cgg + cgsol goes to its source, its
        cgdol to its drain; a drain's cjd to the bulk, its cgdol to the gate; a cap_cmim to its
        other pin."""
        held = fol = 0.0

        def add(c, other):
            nonlocal held, fol
            if other in follow:
                fol += c
            else:
                held += c
        for n, d in self.devs.items():
            if d["kind"] in ("nmos", "pmos"):
                o = self.inp["op"][st]["dev"][n]
                dn, gn, sn, bn = d["nets"]
                if gn == net:
                    add(o["cgg"] + o["cgsol"], sn)
                    add(o["cgdol"], dn)
                if dn == net:
                    add(o["cjd"], bn)
                    if gn != net:
                        add(o["cgdol"], gn)
            elif d["kind"] == "cmim" and net in d["nets"]:
                add(self.c(n), next(p for p in d["nets"] if p != net))
        return held, fol

    def row(self, key, quantity, unit, hand, sim, band=None, note=""):
        unit_scale = {"": 1, "V": 1, "mV": 1e-3, "uA": 1e-6, "Hz": 1, "kHz": 1e3, "MHz": 1e6,
                      "deg": 1, "dB": 1, "um": 1, "ohm": 1, "kohm": 1e3, "fF": 1e-15, "pF": 1e-12}[unit]
        ratio = hand / sim if sim not in (None, 0) and hand is not None else None
        if band is None and key in BANDS:
            band = BANDS[key]
        self.rows.append(dict(key=key, quantity=quantity, unit=unit, hand=hand, sim=sim, ratio=ratio,
                              scale=unit_scale, band=list(band[0]) if band else None,
                              why=band[1] if band else note))


def misses(rows):
    """Gated rows whose ratio is missing or outside its band."""
    bad = []
    for r in rows:
        if r["band"] is None:
            continue
        lo, hi = r["band"]
        if r["ratio"] is None or not math.isfinite(r["ratio"]) or not lo <= r["ratio"] <= hi:
            bad.append(r["key"])
    return bad


def _fmt(v, scale):
    if v is None:
        return "-"
    v = v / scale
    return f"{v:.4g}" if abs(v) < 1e5 else f"{v:.3e}"


def render(rows, title=""):
    w = max(len(r["quantity"]) + len(r["unit"]) + 3 for r in rows)
    head = f"{'quantity':<{w}} {'hand':>10} {'simulated':>10} {'ratio':>7}  {'band':<12} why"
    out = [title, head, "-" * len(head)] if title else [head, "-" * len(head)]
    bad = set(misses(rows))
    for r in rows:
        q = r["quantity"] + (f" [{r['unit']}]" if r["unit"] else "")
        ratio = "-" if r["ratio"] is None else f"{r['ratio']:.3f}"
        band = f"{r['band'][0]:g}..{r['band'][1]:g}" if r["band"] else "info"
        flag = "  << outside" if r["key"] in bad else ""
        out.append(f"{q:<{w}} {_fmt(r['hand'], r['scale']):>10} {_fmt(r['sim'], r['scale']):>10} "
                   f"{ratio:>7}  {band:<12} {r['why']}{flag}")
    n_gated = sum(1 for r in rows if r["band"])
    out.append(f"{n_gated - len(bad)}/{n_gated} ratios inside their bands"
               + (f"; outside: {', '.join(sorted(bad))}" if bad else ""))
    return "\n".join(out) + "\n"


def render_inputs(inp, st="noload"):
    """The devices' operating points the formulas take (typical, one state): both overdrives,
    lambda, gm/Id; the pass as one unit."""
    op = inp["op"][st]["dev"]
    head = (f"{'device':<7} {'Id uA':>8} {'Vgs-Vth mV':>10} {'2Id/gm mV':>9} {'Vth mV':>7} {'gm uS':>8} "
            f"{'gds uS':>8} {'lambda/V':>8} {'gm/Id':>6} {'Cgg+ov fF':>9}")
    out = [f"inputs: .op at typical, {st} (PMOS as magnitudes)", head]
    names = [n for n, d in inp["devices"].items() if d["kind"] in ("nmos", "pmos")
             and (d["role"] != "pass" or n == "P1")]
    for n in names:
        o = op[n]
        if o["ids"] <= 0 or o["gm"] <= 0:
            out.append(f"{n:<7} {o['ids'] * 1e6:>8.3g}  (off)")
            continue
        out.append(f"{n:<7} {o['ids'] * 1e6:>8.4g} {(o['vgs'] - o['vth']) * 1e3:>10.1f} "
                   f"{2 * o['ids'] / o['gm'] * 1e3:>9.1f} "
                   f"{o['vth'] * 1e3:>7.1f} {o['gm'] * 1e6:>8.4g} {o['gds'] * 1e6:>8.4g} "
                   f"{o['gds'] / o['ids']:>8.3g} {o['gm'] / o['ids']:>6.1f} "
                   f"{(o['cgg'] + o['cgsol'] + o['cgdol']) * 1e15:>9.3g}")
    return "\n".join(out) + "\n"
