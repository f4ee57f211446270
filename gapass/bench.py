"""Benches: the spec's figures of one LDO netlist, as ngspice decks with their measurements as data.

Works on any netlist file that defines the block subckt with pins VIN VOUT VREF VSS in any order
(the schematic of record, or an extracted netlist with parasitic R/C and floating rhigh bodies): the
benches wire the block by port name, read from its .subckt line.

Two kinds of bench:
- DC/AC benches (op, branches, line, dropout, dropout_op, psrr_ac, psrr_oct, loop_noload,
  loop_imax, tian, zout) share one circuit (benches/dcac.sp.j2: the block with its EA-to-pass break and
  its VIN branches split by 0 V sources, every AC source at 0), and each is a few .control lines
  (benches/dcac/<bench>.j2) that set the state they need and put it back. So one ngspice process
  can run them all, corner after corner (`option temp`, `alter vvin`: gapass.runner's batches), or
  one deck per bench (the way the benches ran before batching; `gapass.perf` compares the two).
- transient benches (step, startup, psrr_tran, step_g, ring) are whole decks of their own.

Each deck's results land in <corner>/<bench>/ under its run folder and are read by that bench's
parse function, the same in both ways. The line, dropout and dropout_op benches sweep VIN
themselves: a batch runs them once per temperature and gives their figures to every VIN corner.

Figures (spec.yaml units): vout_noload, vout_imax [V], iq [uA], load_regulation,
line_regulation [mV], dropout [mV], psrr_100k [dB], pm_noload, pm_imax [deg], gm_noload,
gm_imax [dB], ugf_noload, ugf_imax [Hz], damping_noload, damping_mid, damping_imax [1] (zout:
gapass.damping), step_undershoot [mV], and the independent second
measurements (measure.CROSSCHECKS): vout_noload_tran (start-up), iq_branches (sum of branch
currents), psrr_at_100k (the .ac sweep's last point, the frequency itself) with psrr_100k_tran (sine fit),
load_regulation_op and line_regulation_op (two operating points, each solved on its own: the
line bench's two .op, the op bench's at no load and Imax, read where an .ac solves them:
corner_controls), vout_imax_tran (settled VCCS step),
dropout_op (bisection on .op points), psrr_100k_oct (series ripple source, octave grid, ngspice
meas), pm/ugf_*_tian (Tian's formula at the same break, evaluated by ngspice on its own grid; gm_*_tian
read from that T),
step_undershoot_g (VCCS load step, its own time step, ngspice meas), damping_*_tran (ring: the
ring-down after a small load step, fitted; gapass.damping).

Loop gain: Middlebrook double injection at the EA-to-pass break (spicetext.split_gate); the pass
gates and the Miller capacitor stay on the pass side, so the break gives the regulation loop.
Gain margin: -|T| in dB where the phase of T first reaches -180 deg, read on splines (loopgain).

    python -m gapass.bench --netlist F --subckt NAME --corner typical [--corner slow_hot ...]
                           --view schematic --out figures.json [--jobs N] [--per-deck]
"""
import argparse
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .design import ROOT, SpecError, load_spec
from .spicetext import (BENCH_NODE, BRK_EA, PIN_NAMES, VINB, BenchError, Element, Subckt, clusters,  # noqa: F401
                        dut_nodes, logical_lines, parse_element, read_subckt, spice_number, split_gate,
                        split_vin)
from .measure import (CROSSCHECKS, _complex_cols, _db_atten, _named, _printed, _real_cols,  # noqa: F401
                      crosscheck, dropout_from_sweep, sine_amplitude)
from .loopgain import (AC_FMIN, AC_PPD, GM_PHASE, LOOP_FMAX, TIAN_PPD, crossover, gain_margin,  # noqa: F401
                       middlebrook_control, read_loop, tian_control)
from . import damping

TEMPLATES = Path(__file__).resolve().parent / "benches"

# Bench resolution (not spec limits): sweep densities, transient lengths and steps.
DC_LOAD_POINTS = 50        # load sweep steps 0..Imax
LINE_POINTS = 24           # VIN sweep steps vin_min..vin_max (line regulation)
STEP_T0 = 0.2e-6           # load step starts here (s); the deck starts from the .op
STEP_AFTER = 1.8e-6        # and the transient runs this long after it
STEP_TMAX = 1e-9           # max time step
STARTUP_RAMP = 1e-6        # VIN ramp 0 -> VIN at start-up
STARTUP_STOP = 5e-6
STARTUP_TMAX = 5e-9
STARTUP_SETTLE_WINDOW = 2e-6   # VOUT may move at most
STARTUP_SETTLE_TOL = 0.2e-3    # this much (V) over the last window
PSRR_TRAN_AMP = 10e-3      # V, sine on VIN
PSRR_TRAN_PERIODS = 3      # simulated periods; the fit uses the last PSRR_TRAN_FIT
PSRR_TRAN_FIT = 2
PSRR_TRAN_PTS = 400        # max steps per period
PSRR_TRAN_RELTOL = 1e-5
DROPOUT_OP_ITER = 9        # bisection steps on .op points (0.5 V bracket -> ~1 mV, then linear)
# PSRR: the least rejection over AC_FMIN .. the PSRR frequency on each grid. On this block it falls
# steadily with frequency and the least is the last point, the PSRR frequency itself: 10 a decade
# and 3 an octave read the same as 40 and 20 at the 10 CI corners, both views of dll-2mA, and 5 a
# decade too on the schematic (runs of 2026-12-17, see loopgain's grids); 10 a decade (26 % steps)
# would miss a dip narrower than that, which no pole below 100 kHz makes here.
PSRR_PPD = 10              # PSRR sweep: points per decade (20 until 2026-12-17)
PSRR_OCT_PPO = 3           # second PSRR: points per octave, the grid ending on the PSRR frequency (10 until
                           # 2026-12-17)
PSRR_OCT_MAG = 0.5         # and the ripple source's AC magnitude / phase (not a unit source)
PSRR_OCT_PHASE = 180
STEPG_T_ON = 0.1e-6        # second load step (VCCS): rising edge here,
STEPG_HOLD = 1.6e-6        # Imax held this long after the ramp, then the falling edge (0.8 us
                           # left VOUT 0.32 mV short of settled at ff, res_wcs, 125 C, 1.08 V
                           # extracted after its 232 mV, slew-limited dip, a figure of the kind
                           # `make corners` reads at its transient corners; 2026-12-17, date of the
                           # commit that wrote it, 260e606)
STEPG_AFTER = 0.15e-6      # and this long after the falling ramp (its overshoot peaks near the ramp end)
STEPG_TMAX = 0.8e-9        # its own max time step (primary: STEP_TMAX)
STEPG_WINDOW = 0.1e-6      # VOUT at Imax (vout_imax_tran): mean over this window before the falling edge
STEPG_SETTLE = 0.3e-6      # VOUT may move at most STARTUP_SETTLE_TOL over this window before it

# The AC grids, points per decade (psrr_oct: per octave), read by plan() when it runs (a test sets
# finer ones: tests/test_grids.py).
GRIDS = dict(psrr=PSRR_PPD, psrr_oct=PSRR_OCT_PPO, loop=AC_PPD, tian=TIAN_PPD, zout=damping.ZOUT_PPD)

DCAC = ("op", "branches", "line", "dropout", "dropout_op", "psrr_ac", "psrr_oct", "loop_noload",
        "loop_imax", "tian", "zout")
TRAN = ("step", "startup", "psrr_tran", "step_g", "ring")
PER_TEMP = ("line", "dropout", "dropout_op")     # they sweep VIN themselves
PRIMARY = ("op", "dropout", "psrr_ac", "loop_noload", "loop_imax", "zout")   # the binding rows' benches

_DECK_FIGS = {"op": ["vout_noload", "vout_imax", "iq", "load_regulation", "load_regulation_op"],
              "branches": ["iq_branches"], "line": ["line_regulation", "line_regulation_op"],
              "dropout": ["dropout"], "dropout_op": ["dropout_op"],
              "psrr_ac": ["psrr_100k", "psrr_at_100k"], "psrr_oct": ["psrr_100k_oct"],
              "loop_noload": ["pm_noload", "ugf_noload", "gm_noload"],
              "loop_imax": ["pm_imax", "ugf_imax", "gm_imax"],
              "tian": ["pm_noload_tian", "ugf_noload_tian", "gm_noload_tian",
                       "pm_imax_tian", "ugf_imax_tian", "gm_imax_tian"],
              "step": ["step_undershoot"], "startup": ["vout_noload_tran"],
              "psrr_tran": ["psrr_100k_tran"], "step_g": ["step_undershoot_g", "vout_imax_tran"],
              "zout": [f"damping_{t}" for t, _ in damping.LOADS],
              "ring": [f"damping_{t}_tran" for t, _ in damping.LOADS]}


def benches_for(rows):
    """The primary benches that measure the given spec rows (dicts with `figures`)."""
    want = {f for r in rows for f in r["figures"]}
    return [b for b in PRIMARY if want & set(_DECK_FIGS[b])]


# --------------------------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------------------------

def spec_settings(spec=None):
    """The numbers the benches take from spec.yaml."""
    spec = spec or load_spec()
    rows = {r["name"]: r for r in spec["rows"]}
    fpsrr = float(rows["psrr_100k"]["freq_hz"])
    t_rise = float(rows["step_undershoot"]["rise_s"])
    unit = {f: r["unit"] for r in spec["rows"] for f in r["figures"]}
    return dict(supply=spec["supply"], dropout=spec["dropout"], units=spec["units"], fpsrr=fpsrr,
                t_rise=t_rise, unit=unit, ci_corners=spec["ci_corners"], sizes=spec["sizes"])


@dataclass
class Deck:
    bench: str
    template: str                 # benches/dcac/<bench>.j2 (control lines) or a whole tran deck
    ctx: dict
    variant: str                  # dcac | plain
    parse: object                 # callable(folder) -> {figure: value in SI}
    folder: Path = None
    corner_name: str = ""
    view: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def per_temp(self):
        return self.bench in PER_TEMP


def _units(ss):
    u = dict(ss["unit"])
    prim = {"vout_noload_tran": "vout_noload", "iq_branches": "iq", "psrr_at_100k": "psrr_100k",
            "psrr_100k_tran": "psrr_100k", "load_regulation_op": "load_regulation",
            "vout_imax_tran": "vout_imax", "dropout_op": "dropout", "psrr_100k_oct": "psrr_100k",
            "pm_noload_tian": "pm_noload", "pm_imax_tian": "pm_imax",
            "step_undershoot_g": "step_undershoot", "gm_noload_tian": "gm_noload", "gm_imax_tian": "gm_imax",
            **{f"damping_{t}_tran": f"damping_{t}" for t, _ in damping.LOADS}}
    for k, v in prim.items():
        u[k] = u[v]
    u.update(ugf_noload="Hz", ugf_imax="Hz", ugf_noload_tian="Hz", ugf_imax_tian="Hz",
             line_regulation="mV", line_regulation_op="mV")
    return u


def plan(netlist_path, subckt, corner_name, corner, imax, view, workdir, ss=None, benches=None):
    """The decks of one corner (nothing is run); `benches` picks some of DCAC + TRAN (default all)."""
    ss = ss or spec_settings()
    grid = dict(GRIDS)
    sup, dro = ss["supply"], ss["dropout"]
    vin = corner["vin"]
    base = dict(subckt=subckt, view=view, corner_name=corner_name, corner=corner, vref=sup["vref"],
                vin=vin, imax=imax)
    fp = ss["fpsrr"]
    period = 1.0 / fp
    decks = []

    def dcac(bench, ctx, parse):
        decks.append(Deck(bench, f"dcac/{bench.split('_')[0] if bench.startswith('loop') else bench}.j2",
                          ctx, "dcac", parse))

    def op_parse(d):
        n, m, s = _named(d / "op_noload.txt"), _named(d / "op_imax.txt"), _named(d / "dc_load.txt")
        vo0, vo1 = float(n["v(vout)"][0]), float(m["v(vout)"][0])
        sw = s["v(vout)"]
        return {"vout_noload": vo0, "vout_imax": vo1, "iq": -float(n["i(vvin)"][0]),
                "load_regulation": abs(sw[0] - sw[-1]), "load_regulation_op": abs(vo0 - vo1)}
    dcac("op", dict(dc_points=DC_LOAD_POINTS), op_parse)

    def branches_parse(d):
        files = sorted(d.glob("branches_*.txt"))
        if not files:
            raise BenchError("branches_*.txt was not written")
        return {"iq_branches": sum(float(v[0]) for p in files for k, v in _named(p).items()
                                   if k.startswith("i(vbr"))}
    dcac("branches", {}, branches_parse)

    def line_parse(d):
        s = _real_cols(d / "line.txt")
        lo, hi = _real_cols(d / "line_lo.txt"), _real_cols(d / "line_hi.txt")
        if not (math.isclose(s[0, 0], sup["vin_max"]) and math.isclose(s[-1, 0], sup["vin_min"], rel_tol=1e-6)):
            raise BenchError(f"line sweep ran {s[0, 0]:g} .. {s[-1, 0]:g} V, not the supply range")
        return {"line_regulation": abs(float(s[-1, 1] - s[0, 1])),
                "line_regulation_op": abs(float(hi[0, 1] - lo[0, 1]))}
    dcac("line", dict(vin_min=sup["vin_min"], vin_max=sup["vin_max"],
                      line_step=(sup["vin_max"] - sup["vin_min"]) / LINE_POINTS), line_parse)

    def dropout_parse(d):
        s = _real_cols(d / "dropout.txt")
        return {"dropout": dropout_from_sweep(s[:, 0], s[:, 1], sup["vin_nom"], dro["fall_pct"])}
    a, b, st = dro["vin_sweep"]
    dcac("dropout", dict(sweep_start=a, sweep_stop=b, sweep_step=(-abs(st) if b < a else abs(st))),
         dropout_parse)

    def dropout_op_parse(d):
        r = _printed(d / "dropout_op.txt")
        thr = r["vref0"] * (1.0 - dro["fall_pct"] / 100.0)
        if not r["vlow"] < thr:
            return {"dropout_op": math.nan}
        # the loop's VIN and VOUT pass through ngspice string variables, 6 significant digits
        if not (r["vout_x"] < thr + 1e-6 and thr <= r["vout_h"] + 1e-6) or not 0 < r["vin_h"] - r["vin_x"] < 2e-3:
            raise BenchError(f"dropout bisection did not bracket the threshold: {r}")
        # VIN where VOUT crosses the threshold, linear between the two last .op points
        vx = r["vin_x"] + (thr - r["vout_x"]) * (r["vin_h"] - r["vin_x"]) / (r["vout_h"] - r["vout_x"])
        return {"dropout_op": vx - thr}
    dcac("dropout_op", dict(vin_nom=sup["vin_nom"], vin_low=min(a, b), fall_pct=dro["fall_pct"],
                            iterations=DROPOUT_OP_ITER), dropout_op_parse)

    def psrr_parse(d):
        f, (h,) = _complex_cols(d / "psrr_sweep.txt", 1)
        # the sweep's last point is the PSRR frequency itself (ngspice steps a decade grid by
        # multiplying, so it lands there within rounding): psrr_at_100k is read there
        if abs(f[-1] / fp - 1.0) > 1e-9:
            raise BenchError(f"PSRR sweep ends at {f[-1]:.12g} Hz, not {fp:g} Hz")
        worst = float(np.min(-20.0 * np.log10(np.abs(h))))
        return {"psrr_100k": worst, "psrr_at_100k": _db_atten(h[-1])}
    dcac("psrr_ac", dict(ppd=grid["psrr"], fmin=AC_FMIN, fpsrr=fp), psrr_parse)

    n_oct = math.ceil(math.log2(fp / AC_FMIN))

    def psrr_oct_parse(d):
        r = _printed(d / "psrr_oct.txt")
        if abs(r["f_last"] / fp - 1.0) > 1e-6:
            raise BenchError(f"octave grid ends at {r['f_last']:g} Hz, not {fp:g} Hz")
        return {"psrr_100k_oct": r["att_min"]}
    dcac("psrr_oct", dict(ppo=grid["psrr_oct"], fstart=fp / 2 ** n_oct, fstop=fp * (1 + 1e-9),
                          ac_mag=PSRR_OCT_MAG, ac_phase=PSRR_OCT_PHASE), psrr_oct_parse)

    for tag, iload in (("noload", 0.0), ("imax", imax)):
        def loop_parse(d, tag=tag):
            f, t = read_loop(d, tag)
            ugf, pm = crossover(f, t)
            return {f"pm_{tag}": pm, f"ugf_{tag}": ugf, f"gm_{tag}": gain_margin(f, t)}
        dcac(f"loop_{tag}", dict(tag=tag, iload=iload, middlebrook=lambda o, provide, tag=tag:
                                 middlebrook_control(tag, ppd=grid["loop"], out=o, op_lines=provide)), loop_parse)

    def tian_parse(d):
        out = {}
        for tag in ("noload", "imax"):
            r = _printed(d / f"tian_{tag}.txt")
            if "t_dc" not in r:
                raise BenchError(f"tian_{tag}.txt holds no t_dc: the AC runs did not complete")
            ok = r["t_dc"] > 1.0
            for k in ("pm", "ugf"):
                out[f"{k}_{tag}_tian"] = r.get(k, math.nan) if ok else math.nan
            x = _real_cols(d / f"tian_t_{tag}.txt")          # Tian's T on its own grid
            out[f"gm_{tag}_tian"] = gain_margin(x[:, 0], x[:, 1] + 1j * x[:, 2]) if ok else math.nan
        return out
    dcac("tian", dict(iload=imax,
                      tian_noload=lambda o, provide: tian_control("noload", ppd=grid["tian"], vprobe="vprobe",
                                                                  iinj="iinj", out=o),
                      tian_imax=lambda o, provide: tian_control("imax", ppd=grid["tian"], vprobe="vprobe",
                                                                iinj="iinj", out=o)),
         tian_parse)
    dcac("zout", damping.zout_context(imax, grid["zout"]), damping.zout_parse)

    # ---- transient decks ----
    def step_parse(d):
        s = _real_cols(d / "step.txt")
        t, v = s[:, 0], s[:, 1]
        before = float(np.interp(STEP_T0, t, v))
        return {"step_undershoot": before - float(v[t >= STEP_T0].min())}
    decks.append(Deck("step", "step.sp.j2",
                      dict(t_step=STEP_T0, t_rise=ss["t_rise"], t_stop=STEP_T0 + STEP_AFTER,
                           t_print=STEP_TMAX, t_max=STEP_TMAX), "plain", step_parse))

    def startup_parse(d):
        s = _real_cols(d / "startup.txt")
        t, v = s[:, 0], s[:, 1]
        drift = abs(v[-1] - float(np.interp(t[-1] - STARTUP_SETTLE_WINDOW, t, v)))
        if drift > STARTUP_SETTLE_TOL:
            raise BenchError(f"start-up has not settled: VOUT moved {drift * 1e3:.2f} mV in the last "
                             f"{STARTUP_SETTLE_WINDOW * 1e6:g} us")
        return {"vout_noload_tran": float(v[-1])}
    decks.append(Deck("startup", "startup.sp.j2",
                      dict(t_ramp=STARTUP_RAMP, t_stop=STARTUP_STOP, t_print=STARTUP_TMAX,
                           t_max=STARTUP_TMAX), "plain", startup_parse))

    def psrr_tran_parse(d):
        s = _real_cols(d / "psrr_tran.txt")
        t0 = (PSRR_TRAN_PERIODS - PSRR_TRAN_FIT) * period
        ai = sine_amplitude(s[:, 0], s[:, 1], fp, t0)
        ao = sine_amplitude(s[:, 0], s[:, 2], fp, t0)
        return {"psrr_100k_tran": float(20 * np.log10(ai / ao))}
    decks.append(Deck("psrr_tran", "psrr_tran.sp.j2",
                      dict(amp=PSRR_TRAN_AMP, freq=fp, t_stop=PSRR_TRAN_PERIODS * period,
                           t_max=period / PSRR_TRAN_PTS, reltol=PSRR_TRAN_RELTOL), "plain",
                      psrr_tran_parse))

    t_off = STEPG_T_ON + ss["t_rise"] + STEPG_HOLD

    def step_g_parse(d):
        r = _printed(d / "step_g.txt")
        drift = abs(r["v_late"] - r["v_early"])
        if drift > STARTUP_SETTLE_TOL:
            raise BenchError(f"VOUT at Imax has not settled: it moved {drift * 1e3:.2f} mV in the "
                             f"{STEPG_SETTLE * 1e6:g} us before the falling edge")
        return {"step_undershoot_g": r["v_pre"] - r["v_low"], "vout_imax_tran": r["v_hold"]}
    decks.append(Deck("step_g", "step_g.sp.j2",
                      dict(t_on=STEPG_T_ON, t_rise=ss["t_rise"], t_off=t_off, gm=imax, v_on=1.0,
                           t_stop=t_off + ss["t_rise"] + STEPG_AFTER, t_max=STEPG_TMAX,
                           t_window=STEPG_WINDOW, t_settle=STEPG_SETTLE), "plain", step_g_parse))
    decks.append(Deck("ring", "ring.sp.j2", dict(step_frac=damping.RING_STEP_FRAC, rise=damping.RING_RISE,
                                                 ring=damping.ring_lines(damping.ring_steps(imax))),
                      "plain", damping.ring_parse))

    if benches is not None:
        unknown = set(benches) - set(_DECK_FIGS)
        if unknown:
            raise ValueError(f"unknown bench {sorted(unknown)}")
        decks = [dk for dk in decks if dk.bench in benches]
    folder = Path(workdir) / view / corner_name
    for dk in decks:
        dk.ctx = {**base, **dk.ctx, "bench": dk.bench}
        dk.folder = folder / dk.bench
        dk.corner_name, dk.view = corner_name, view
        dk.extra = dict(netlist_path=str(netlist_path))
    return decks


_env = Environment(loader=FileSystemLoader(str(TEMPLATES)), undefined=StrictUndefined,
                   keep_trailing_newline=True)


def dcac_netlist(text, subckt):
    """The block rewritten for the DC/AC circuit: the EA-to-pass break and one pin per VIN terminal.
    Returns (netlist text, Xdut node list, branch node names)."""
    sub = read_subckt(text, subckt)
    pins = list(sub.pins)
    sp = split_gate(sub)                    # moves the EA output terminals onto sp.ea_node
    _, br = split_vin(sub)
    names = [n for _, n in br]
    net = sub.text(extra_pins=(sp.ea_node, sp.probe_node, *names))
    nodes = dut_nodes(pins + [sp.ea_node, sp.probe_node] + names,
                      {sp.ea_node: "brk_ea", sp.probe_node: "brk_p", **{n: n for n in names}})
    return net, nodes, names


# Operating points that more than one bench reads. ngspice 45 solves every analysis's operating
# point anew from zero (each `op`, `dc` and `ac` of .control is a new job: CKTdoJob resets the
# circuit, and the deck's noopiter sends CKTop straight to gmin stepping, which zeroes the solution
# it starts from; `option noopac` skips the .ac's operating point on linear circuits only), so a
# reading taken at a state that an .ac of the same process solves anyway is taken from that .ac's
# operating point (`.option keepopinfo`, dcac.sp.j2: the "AC Operating Point" plot, the same
# CKTop call as an `op`) rather than from an `op` of its own.
OP_STATES = ("noload", "imax")                    # load 0, load Imax, at the corner's VIN
OP_SOURCES = {"noload": "loop_noload", "imax": "psrr_ac"}   # their first .ac runs at that state


def op_reads(dk, out):
    """{state: wrdata lines} of the readings bench `dk` takes at the operating points OP_STATES
    (the op bench: VOUT and VIN's current; branches: every VIN branch current)."""
    if dk.bench == "op":
        return {"noload": [f"wrdata {out}op_noload.txt v(vout) i(vvin)"],
                "imax": [f"wrdata {out}op_imax.txt v(vout) i(vvin)"]}
    if dk.bench == "branches":
        return {"noload": [f"wrdata {out}branches_{k}.txt {c}" for k, c in enumerate(dk.ctx["branch_chunks"], 1)]}
    return {}


def dcac_control(dk, out, reads=None, provide=""):
    """The .control lines of one DC/AC bench, its files written under `out` (a folder prefix).
    reads: {state: wrdata lines} that this bench solves an `op` for (default: its own readings,
    op_reads); provide: wrdata lines run at the operating point of the bench's first .ac (only the
    benches of OP_SOURCES run them). corner_controls sets both for benches run together."""
    reads = op_reads(dk, out) if reads is None else reads
    ctx = {k: (v(out, provide) if callable(v) else v) for k, v in dk.ctx.items()}
    ctx.update(reads={s: "\n".join(lines) for s, lines in reads.items() if lines}, provide=provide)
    return _env.get_template(dk.template).render(o=out, **ctx).rstrip("\n")


def corner_controls(decks, prefix):
    """The .control lines of the DC/AC benches `decks` of one corner (or one Monte Carlo run) run
    one after another in one process, each bench's files under prefix/<bench>/. Each operating
    point of OP_STATES is solved once for all its readings (op_reads): at the first .ac of its
    OP_SOURCES bench when that bench is among `decks`, else by one `op` of the first bench that
    reads it. Every analysis that gives a cross-check's other side (the load sweep against the two
    operating points, Tian's runs against Middlebrook's) stays an analysis of its own. iq and
    iq_branches, VIN's current against the sum of the branch currents, were already two readings
    of one and the same solution (each bench's own op, from zero by the same path); now they are
    read from one solve."""
    by = {dk.bench: dk for dk in decks}
    out = {b: f"{prefix}{b}/" for b in by}
    reads = {b: {} for b in by}
    provide = {b: [] for b in by}
    for state in OP_STATES:
        lines = {b: op_reads(dk, out[b]).get(state, []) for b, dk in by.items()}
        readers = [b for b in by if lines[b]]
        if not readers:
            continue
        allr = [x for b in readers for x in lines[b]]
        src = OP_SOURCES[state]
        if src in by:
            provide[src] += allr
        else:
            reads[readers[0]][state] = allr
    return [dcac_control(dk, out[dk.bench], reads=reads[dk.bench], provide="\n".join(provide[dk.bench]))
            for dk in decks]


def branch_chunks(names):
    """wrdata argument lists of the branch currents, 16 vectors to a line."""
    vecs = [f"i(vbr{k + 1})" for k in range(len(names))]
    return [" ".join(vecs[i:i + 16]) for i in range(0, len(vecs), 16)]


def dcac_deck(first, steps, netlist, nodes, branch_names, kit, corner, corner_name):
    """Text of a DC/AC deck: the shared circuit at `corner` (its libraries and temperature; a batch
    moves temperature and VIN in its steps) and the control `steps`."""
    ctx = dict(first.ctx, corner=corner, corner_name=corner_name, vin=corner["vin"], netlist=netlist,
               dut_nodes=nodes, branch_nodes=branch_names, ac_phase=PSRR_OCT_PHASE, steps=steps,
               lib={k: str(v) for k, v in kit.lib.items()})
    return _env.get_template("dcac.sp.j2").render(**ctx)


def write_deck(dk, kit, text=None):
    """Write one deck (one bench at one corner) with the netlist copy it includes and its
    .spiceinit into dk.folder, emptied first."""
    from .runner import fresh_folder
    text = text if text is not None else Path(dk.extra["netlist_path"]).read_text()
    fresh_folder(dk.folder)
    if dk.variant == "dcac":
        net, nodes, names = dcac_netlist(text, dk.ctx["subckt"])
        (dk.folder / "dut.sp").write_text(net)
        dk.ctx["branch_chunks"] = branch_chunks(names)
        deck = dcac_deck(dk, [dcac_control(dk, "")], "dut.sp", nodes, names, kit, dk.ctx["corner"],
                         dk.corner_name)
    else:
        sub = read_subckt(text, dk.ctx["subckt"])
        (dk.folder / "dut.sp").write_text(sub.text())
        deck = _env.get_template(dk.template).render(
            **dict(dk.ctx, netlist="dut.sp", dut_nodes=dut_nodes(sub.pins),
                   lib={k: str(v) for k, v in kit.lib.items()}))
    (dk.folder / ".spiceinit").write_text(kit.spiceinit())
    (dk.folder / "deck.sp").write_text(deck)
    return dk.folder / "deck.sp"


def figures_of(dk, vals, err, ss):
    """Figure records of one deck: dict(name, value, unit, corner, view, bench[, error])."""
    units = _units(ss)
    names = list(vals) if vals else _DECK_FIGS[dk.bench]
    out = []
    for n in names:
        unit = units[n]
        scale = ss["units"].get(unit, 1.0)
        v = None if vals is None or not math.isfinite(vals[n]) else float(vals[n]) / scale
        d = dict(name=n, value=v, unit=unit, corner=dk.corner_name, view=dk.view, bench=dk.bench)
        if err:
            d["error"] = err
        elif v is None:
            d["error"] = f"{dk.bench}: no value (the condition was not met in the sweep)"
        out.append(d)
    return out


def run_benches(netlist_path, subckt, corner_name, corner, imax, view, workdir, jobs=1, batched=True):
    """All figures of one corner: list of dict(name, value, unit, corner, view) (+ bench, error)."""
    from .runner import run_corners
    ss = spec_settings()
    return run_corners(Path(netlist_path).resolve(), subckt, [(corner_name, corner)], imax, view, workdir,
                       jobs=jobs, ss=ss, batched=batched)[0]


# --------------------------------------------------------------------------------------------
# CLI
# --------------------------------------------------------------------------------------------

def _size_for(subckt, sizes, given=None):
    if given:
        return given
    for s in sizes:
        if subckt.lower() == f"ldo_{s.replace('-', '_')}".lower():
            return s
    return next(k for k, v in sizes.items() if v.get("default"))


def main(argv=None):
    from . import procs
    from .runner import run_corners, write_json
    procs.stop_on_signals()
    ap = argparse.ArgumentParser(prog="python -m gapass.bench", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", help="netlist file defining the block (default: the schematic of record)")
    ap.add_argument("--subckt", help="block subckt name (default: the size's schematic name)")
    ap.add_argument("--size", help="spec.yaml size for Imax (default: from the subckt name, else the default size)")
    ap.add_argument("--corner", action="append", help="ci_corners name; repeat or comma-separate (default: all)")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--out", default="-", help="figures JSON (default stdout)")
    ap.add_argument("--workdir", help="run folders (default: bench/ beside --out, else build/bench)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--per-deck", action="store_true", help="one ngspice process per deck (default: "
                    "the DC/AC benches of all corners with the same libraries in one process)")
    ap.add_argument("--strict", action="store_true",
                    help="exit 1 when a figure could not be measured or a cross-check disagrees")
    a = ap.parse_args(argv)
    if a.workdir is None:
        a.workdir = str(Path(a.out).parent / "bench" if a.out != "-" else ROOT / "build" / "bench")
    try:
        ss = spec_settings()
    except SpecError as e:
        print(f"bench: {e}", file=sys.stderr)
        return 1
    names = [c for arg in (a.corner or [",".join(ss["ci_corners"])]) for c in arg.split(",") if c]
    unknown = [c for c in names if c not in ss["ci_corners"]]
    if unknown:
        ap.error(f"unknown corner {unknown[0]}; spec.yaml ci_corners: {', '.join(ss['ci_corners'])}")
    size = a.size
    netlist, subckt = a.netlist, a.subckt
    if netlist is None:
        from .ldo import Ldo
        size = size or next(k for k, v in ss["sizes"].items() if v.get("default"))
        ldo = Ldo(size)
        subckt = subckt or ldo.name
        netlist = Path(a.workdir) / f"{ldo.name}.sch.sp"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(ldo.spice())
    if not subckt:
        ap.error("--subckt is needed with --netlist")
    size = _size_for(subckt, ss["sizes"], size)
    imax = ss["sizes"][size]["imax"]
    corners = [(c, {k: v for k, v in ss["ci_corners"][c].items() if k != "why"}) for c in names]
    figs, errors = run_corners(Path(netlist).resolve(), subckt, corners, imax, a.view, a.workdir,
                               jobs=a.jobs, ss=ss, batched=not a.per_deck, label=f"bench {a.view}")
    bad = crosscheck(figs)
    for b in bad:
        print(f"bench: cross-check: {b}", file=sys.stderr)
    failed = errors or (a.strict and bad)
    if failed:
        print(f"bench: FAILED; {'no figures written' if a.out != '-' else ''}", file=sys.stderr)
        return 1
    if a.out == "-":
        print(json.dumps(figs, indent=1))
    else:
        write_json(a.out, figs)
    print("bench: every figure measured" + ("; independent measurements agree" if not bad else ""),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
