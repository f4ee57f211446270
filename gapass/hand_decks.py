"""The ngspice runs behind gapass.hand: every number the hand formulas take (device operating points,
element values, mismatch coefficients) and every simulated figure they are held against.

Two kinds of run:
- decks of our own, one ngspice process each, in <workdir>/<deck>/ with the kit's .spiceinit
  (gapass.runner's fresh_folder and ngspice call): the block's .op at several states (device fields
  read as `@n.xdut.xm<name>.nsg13_lv_<kind>[field]`, PMOS as magnitudes), the EA's open-loop gain
  (.ac), the bias lines' ripple with AC 1 on VIN and the loop closed (the bias cell's supply
  rejection, for the PSRR model), VIN to VOUT with the EA's feedback input held (the open-loop
  feed-forward H_ff, a cross-check printed for information), element values (rhigh by .op,
  cap_cmim by .ac, each alone), one pass unit at a given bias, the block's VIN sweep at Imax (gate
  voltage at dropout), a rhigh mismatch sample;
- the project's benches (gapass.runner's plan_jobs / run_jobs: loop gain, Zout, PSRR, dropout, IQ)
  and Monte Carlo (gapass.mc), unchanged.

The block is always Ldo(size).devices(): every size and net comes from design.yaml. In our own decks
the block carries the EA-to-pass break of the benches (spicetext.split_gate) closed at DC by a huge
inductor, with the pass side held at AC ground by a huge capacitor: at DC this is the plain block,
and an .ac with AC 1 on VREF reads the EA's own gain at brk_ea (the Miller branch stays on the pass
side, so the EA output sees only its own devices).

The supply decks (Block.supply) close that break with a 0 V source instead: the bias lines' ripple
is read with the loop closed, as the PSRR bench runs the block. Read with the pass gate held at AC
ground (the EA-gain deck's break), VOUT ripples 11x VIN at 100 kHz (dll-2mA, Imax) and the start-up
device BS (gate on VOUT) then drags nbias to -0.014 of VIN against +0.005 closed. The open-loop
feed-forward H_ff is defined with the EA's differential input at zero, so its direct reading holds
the EA's feedback input (EA2's gate moved to its own net, joined to the divider tap by L_BREAK and
held at AC ground by C_BREAK, the same device as the EA-to-pass break) with the EA-to-pass break
closed: the EA's own VIN-driven currents still reach the gate. Opened at the EA-to-pass break
instead, the EA's supply currents would not reach the gate and the gate-follows-VIN mechanism the
design relies on would be missing from the reading."""
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import damping
from .bench import spec_settings
from .design import load_spec
from .kit import find_kit
from .ldo import Ldo
from .loopgain import read_loop
from .measure import _complex_cols, _printed, _real_cols
from .netlist import MODEL, subckt
from .runner import _ngspice, first_error, fresh_folder, plan_jobs, run_jobs, unit_decks
from .measure import dropout_crossing
from .spicetext import BenchError, dut_nodes, read_subckt, split_gate

# Operating-point fields read for every MOS (PSP103 names; cgg is intrinsic only: the overlaps
# cgsol / cgdol come on top, and cdg is the intrinsic gate-to-drain part of the Miller capacitance;
# an .ac of one pass unit's gate matched cgg + cgsol + cgdol to 0.1 %, December 2026).
MOS_FIELDS = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cdg", "cjd")
SPLITTERS = ("EAS1", "EAS2")           # the EA's current-splitting sources (gapass/cells/ea.py)
L_BREAK = 1e9          # H: closes the EA-to-pass break at DC; 6.3 Gohm at 1 Hz against ~5 Mohm of EA output
C_BREAK = 1.0          # F: holds the pass side at AC ground (0.16 ohm at 1 Hz)
F_EA = 1.0             # Hz: the EA's "DC" gain is read here (its own pole lies above 100 kHz)
R_PROBE_V = 0.1        # V across an rhigh alone (a divider segment sees 0.15 V in the block)
C_PROBE_F = 1e6        # Hz: cap_cmim value from Im(I)/(2 pi f V)
VSD_TRIODE = 5e-3      # V: pass unit's Vsd for its triode conductance gds0 = k (Vsg - |Vth| - Vsd)
R_MC_COPIES = 200      # rhigh segments drawn at once for their mismatch sigma


def corners(spec):
    """The corners of the hand analysis: spec.yaml's typical, and at the hottest temperature of its
    corner table (125 C) those for dropout (slow-hot: mos_ss, the slowest pass; fs beside it), the
    temperature coefficient (typical) and the leakage (mos_ff, VIN max). Resistors and caps typical
    throughout."""
    typ = {k: v for k, v in spec["ci_corners"]["typical"].items() if k != "why"}
    sup = spec["supply"]
    hot = dict(typ, temp_c=max(spec["corner_table"]["temp_c"]))
    return {"typical": typ, "typ_hot": hot, "slow_hot": dict(hot, mos="mos_ss"),
            "fs_hot": dict(hot, mos="mos_fs"), "ff_hot": dict(hot, mos="mos_ff", vin=sup["vin_max"])}


def at(name, kind, field, inst="xdut"):
    """ngspice vector of one MOS operating-point field (the kit's devices are subcircuits)."""
    prefix = f"{inst}." if inst else ""
    return f"@n.{prefix}xm{name.lower()}.n{MODEL[kind]}[{field}]"


def header(kit, corner, title):
    return "\n".join([f"* gapass hand: {title}", f".lib {kit.lib['mos']} {corner['mos']}",
                      f".lib {kit.lib['res']} {corner['res']}", f".lib {kit.lib['cap']} {corner['cap']}",
                      f".temp {corner['temp_c']}", ".option rshunt=1e12"])


def run_deck(folder, text, kit, files=None):
    """Write and run one deck in its own emptied folder; raise BenchError with the log's first
    error line when ngspice fails or a file it should write is missing."""
    folder = Path(folder)
    fresh_folder(folder)
    for name, body in (files or {}).items():
        (folder / name).write_text(body)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "deck.sp").write_text(text)
    rc, log = _ngspice(folder, kit)
    if rc != 0:
        raise BenchError(f"{folder}: ngspice exit {rc}: {first_error(log) or 'see ngspice.log'}")
    return folder


def _print_lines(vectors, path, first=True):
    """`print` lines of scalar vectors into path, 8 to a line (name = value each)."""
    out = []
    for i in range(0, len(vectors), 8):
        out.append(f"print {' '.join(vectors[i:i + 8])} {'>' if first and i == 0 else '>>'} {path}")
    return out


def read_state(path, devs, vectors):
    """{'dev': {name: {field: value}}, 'v': {net: V}, 'i_r': {rhigh name: A}, 'ivin': A} of one state
    (vectors: net -> the vector that holds its voltage)."""
    raw = _printed(path)
    out = {"dev": {}, "v": {}, "i_r": {}, "ivin": -raw["i(vvin)"]}
    for d in devs:
        if d.kind in ("nmos", "pmos"):
            out["dev"][d.name] = {f: raw[at(d.name, d.kind, f)] for f in MOS_FIELDS}
        elif d.kind == "rhigh":
            out["i_r"][d.name] = raw[f"i_r_{d.name.lower()}"]
    for net, vec in list(vectors.items()) + [("VOUT", "v(vout)"), ("VIN", "v(vin)"), ("VREF", "v(vref)")]:
        out["v"][net] = raw[vec]
    return out


FB_INPUT = "EA2"        # the EA's feedback input device (gapass/cells/ea.py): its gate is held for H_ff
FB_HELD = "hand_fb_held"


class Block:
    """The block (or a variant without the splitting sources, or one with the EA's feedback input
    held at AC ground) with the EA-to-pass break."""

    def __init__(self, ldo, split=True, hold_fb=False):
        self.ldo = ldo
        self.devs = [d for d in ldo.devices() if split or d.name not in SPLITTERS]
        if not split and len(self.devs) != len(ldo.devices()) - len(SPLITTERS):
            raise BenchError(f"the EA has no splitting sources {SPLITTERS}: cannot make the no-split variant")
        fb_net = None
        if hold_fb:
            by = {d.name: d for d in self.devs}
            if FB_INPUT not in by:
                raise BenchError(f"no EA feedback input {FB_INPUT}: cannot hold it")
            fb_net = by[FB_INPUT].nets[1]
            nets = list(by[FB_INPUT].nets)
            nets[1] = FB_HELD
            self.devs = [replace(d, nets=tuple(nets)) if d.name == FB_INPUT else d for d in self.devs]
        sub = read_subckt(subckt(ldo.name, self.devs), ldo.name)
        sp = split_gate(sub)
        self.netlist = sp.text
        if hold_fb:          # L_BREAK from the divider tap (DC), C_BREAK to VSS (AC ground)
            vss = next(p for p in sub.pins if p.lower() == "vss")
            lines = self.netlist.splitlines()
            k = max(i for i, t in enumerate(lines) if t.strip().lower().startswith(".ends"))
            lines[k:k] = [f"Lhand_fb {fb_net} {FB_HELD} {L_BREAK:g}", f"Chand_fb {FB_HELD} {vss} {C_BREAK:g}"]
            self.netlist = "\n".join(lines) + "\n"
        self.nodes = dut_nodes(list(sub.pins) + [sp.ea_node, sp.probe_node],
                               {sp.ea_node: "brk_ea", sp.probe_node: "brk_p"})
        # every internal net's voltage vector; the pass-gate net became a pin (brk_p, joined to the
        # EA side brk_ea by the inductor: one voltage at DC)
        self.gate_net = sp.probe_node
        self.vectors = {n: f"v(xdut.{n})" for d in self.devs for n in d.nets
                        if n not in ("VIN", "VOUT", "VREF", "VSS")}
        self.vectors[self.gate_net] = "v(brk_p)"

    def state_vectors(self):
        vec = ["v(vout)", "v(vin)", "v(vref)", "i(vvin)"] + [self.vectors[n] for n in sorted(self.vectors)]
        for d in self.devs:
            if d.kind in ("nmos", "pmos"):
                vec += [at(d.name, d.kind, f) for f in MOS_FIELDS]
            elif d.kind == "rhigh":
                vec.append(f"i_r_{d.name.lower()}")
        return vec

    def ripple_nets(self):
        """The bias lines the EA takes from the bias cell: its tail's gate and its splitters' gate."""
        by = {d.name: d for d in self.ldo.devices()}
        return [by["EAT"].nets[1], by["EAS1"].nets[1]]

    def deck(self, kit, corner, vref, states, sweep=None):
        """states: [(tag, temp_c, vin, vref, iload, ac)]: an .op (every field, node and rhigh
        current to <tag>.txt) and, with ac, the EA gain |v(brk_ea)| / |v(vref)| at F_EA to
        ea_<tag>.txt. sweep: (tag, iload, start, stop, step): VIN sweep writing v(vout) v(gate)."""
        lines = [header(kit, corner, f"{self.ldo.name}, {len(states)} states"), ".include dut.sp",
                 f"Xdut {self.nodes} {self.ldo.name}",
                 f"Vvin vin 0 DC {corner['vin']} AC 0", f"Vref vref 0 DC {vref} AC 1", "Iload vout 0 DC 0",
                 f"Lbrk brk_ea brk_p {L_BREAK:g}", f"Cbrk brk_p 0 {C_BREAK:g}",
                 ".control", "set numdgt=12", "set wr_vecnames", "set wr_singlescale"]
        for tag, temp, vin, vr, iload, ac in states:
            lines += [f"* -- {tag}", "destroy all", f"option temp={temp}", f"alter vvin dc={vin}",
                      f"alter vref dc={vr}", f"alter iload dc={iload}", "op"]
            lines += [f"let i_r_{d.name.lower()} = n.xdut.xr{d.name.lower()}.nr1#flow(b_re1)"
                      for d in self.devs if d.kind == "rhigh"]
            lines += _print_lines(self.state_vectors(), f"{tag}.txt")
            if ac:
                lines += [f"ac lin 1 {F_EA:g} {F_EA:g}", "let a_ea = mag(v(brk_ea)) / mag(v(vref))",
                          f"print a_ea > ea_{tag}.txt"]
        if sweep:
            tag, iload, a, b, st = sweep
            lines += ["destroy all", f"option temp={corner['temp_c']}", f"alter vref dc={vref}",
                      f"alter iload dc={iload}", f"dc vvin {a} {b} {st}",
                      f"wrdata {tag}.txt v(vout) {self.vectors[self.gate_net]}"]
        return "\n".join(lines + [".endc", ".end", ""])

    def run(self, folder, kit, corner, vref, states, sweep=None):
        folder = run_deck(folder, self.deck(kit, corner, vref, states, sweep), kit, {"dut.sp": self.netlist})
        out = {}
        for tag, *_rest in states:
            out[tag] = read_state(folder / f"{tag}.txt", self.devs, self.vectors)
            if _rest[-1]:
                out[tag]["a_ea"] = _printed(folder / f"ea_{tag}.txt")["a_ea"]
        if sweep:
            s = _real_cols(folder / f"{sweep[0]}.txt")
            out[sweep[0]] = {"vin": s[:, 0].tolist(), "vout": s[:, 1].tolist(), "vgate": s[:, 2].tolist()}
        return out

    def supply_deck(self, kit, corner, vref, states, f):
        """states: [(tag, temp_c, vin, iload)]: the EA-to-pass break closed by a 0 V source, AC 1 on
        VIN; per state an .ac at f (on its own .op), v(net)/v(vin) (real, imaginary) of VOUT, the pass
        gate and the bias lines to sup_<tag>.txt."""
        lines = [header(kit, corner, f"{self.ldo.name}, supply ripple at {f:g} Hz"), ".include dut.sp",
                 f"Xdut {self.nodes} {self.ldo.name}",
                 f"Vvin vin 0 DC {corner['vin']} AC 1", f"Vref vref 0 DC {vref} AC 0", "Iload vout 0 DC 0",
                 "Vbrk brk_ea brk_p 0", ".control", "set numdgt=12"]
        for tag, temp, vin, iload in states:
            lines += [f"* -- {tag}", "destroy all", f"option temp={temp}", f"alter vvin dc={vin}",
                      f"alter iload dc={iload}", f"ac lin 1 {f:g} {f:g}"]
            vecs = [(k, vec, part) for k, vec in self.supply_vectors().items() for part in ("real", "imag")]
            lines += [f"let sup_{k}_{part} = {part}({vec} / v(vin))" for k, vec, part in vecs]
            lines += _print_lines([f"sup_{k}_{part}" for k, _, part in vecs], f"sup_{tag}.txt")
        return "\n".join(lines + [".endc", ".end", ""])

    def supply_vectors(self):
        out = {"VOUT": "v(vout)", self.gate_net: "v(brk_p)"}
        out.update({n: self.vectors[n] for n in self.ripple_nets()})
        return out

    def supply(self, folder, kit, corner, vref, states, f):
        """{tag: {net: [re, im] of v(net)/v(vin) at f}} (supply_deck)."""
        folder = run_deck(folder, self.supply_deck(kit, corner, vref, states, f), kit, {"dut.sp": self.netlist})
        out = {}
        for tag, *_ in states:
            raw = _printed(folder / f"sup_{tag}.txt")
            out[tag] = {k: [raw[f"sup_{k}_real".lower()], raw[f"sup_{k}_imag".lower()]]
                        for k in self.supply_vectors()}
        return out


def element_values(folder, kit, devs, corner, temps):
    """{'r': {device: {temp: ohm}}, 'c': {device: F}}: each rhigh of the block alone at R_PROBE_V
    (body at its low end, as in the block) at each temperature, each cap_cmim alone by .ac."""
    geo_r = sorted({(d.w, d.l) for d in devs if d.kind == "rhigh"})
    geo_c = sorted({(d.w, d.l) for d in devs if d.kind == "cmim"})
    lines = [header(kit, corner, "element values")]
    for k, (w, l) in enumerate(geo_r):
        lines += [f"Vr{k} r{k} 0 DC {R_PROBE_V}", f"XR{k} r{k} 0 0 rhigh w={w:g}u l={l:g}u b=0 m=1"]
    for k, (w, l) in enumerate(geo_c):
        lines += [f"Vc{k} c{k} 0 DC 0 AC 1", f"XC{k} c{k} 0 cap_cmim w={w:g}u l={l:g}u m=1"]
    lines += [".control", "set numdgt=12"]
    for t in temps:
        lines += ["destroy all", f"option temp={t}", "op"]
        lines += _print_lines([f"i(vr{k})" for k in range(len(geo_r))], f"r_{int(t)}.txt")
    lines += [f"option temp={corner['temp_c']}", f"ac lin 1 {C_PROBE_F:g} {C_PROBE_F:g}"]
    lines += [f"let c{k} = imag(-i(vc{k})) / (2 * pi * {C_PROBE_F:g})" for k in range(len(geo_c))]
    lines += _print_lines([f"c{k}" for k in range(len(geo_c))], "c.txt") + [".endc", ".end", ""]
    folder = run_deck(folder, "\n".join(lines), kit)
    r = {t: _printed(folder / f"r_{int(t)}.txt") for t in temps}
    c = _printed(folder / "c.txt")
    out = {"r": {}, "c": {}}
    for d in devs:
        if d.kind == "rhigh":
            k = geo_r.index((d.w, d.l))
            out["r"][d.name] = {str(int(t)): R_PROBE_V / abs(r[t][f"i(vr{k})"]) for t in temps}
        elif d.kind == "cmim":
            out["c"][d.name] = c[f"c{geo_c.index((d.w, d.l))}"]
    return out


def unit_op(folder, kit, dev, corner, biases):
    """One MOS `dev` (a pass unit) alone at each bias (tag, vs, vg, vd; body on the source):
    {tag: {field: value}}."""
    lines = [header(kit, corner, f"{dev.name} alone"), "Vs s 0 DC 0", "Vg g 0 DC 0", "Vd d 0 DC 0",
             f"XM{dev.name} d g s s {MODEL[dev.kind]} w={dev.w:g}u l={dev.l:g}u ng={dev.ng} m={dev.m}",
             ".control", "set numdgt=12"]
    for tag, vs, vg, vd in biases:
        lines += [f"alter vs dc={vs}", f"alter vg dc={vg}", f"alter vd dc={vd}", "op"]
        lines += _print_lines([at(dev.name, dev.kind, f, inst="") for f in MOS_FIELDS], f"{tag}.txt")
    folder = run_deck(folder, "\n".join(lines + [".endc", ".end", ""]), kit)
    out = {}
    for tag, *_ in biases:
        raw = _printed(folder / f"{tag}.txt")
        out[tag] = {f: raw[at(dev.name, dev.kind, f, inst="")] for f in MOS_FIELDS}
    return out


def rhigh_sigma(folder, kit, dev, corner, suffix, seed):
    """sigma(R)/R of one rhigh geometry under the kit's local mismatch: R_MC_COPIES copies drawn at
    once (each instance draws its own), at `corner`'s res section + `suffix`."""
    lines = [header(kit, dict(corner, res=corner["res"] + suffix), f"rhigh {dev.w}x{dev.l} mismatch")]
    for k in range(R_MC_COPIES):
        lines += [f"V{k} r{k} 0 DC {R_PROBE_V}", f"XR{k} r{k} 0 0 rhigh w={dev.w:g}u l={dev.l:g}u b=0 m=1"]
    lines += [".control", "set numdgt=12", f"setseed {seed}", "reset", "op"]
    lines += _print_lines([f"i(v{k})" for k in range(R_MC_COPIES)], "i.txt")
    folder = run_deck(folder, "\n".join(lines + [".endc", ".end", ""]), kit)
    raw = _printed(folder / "i.txt")
    r = np.array([R_PROBE_V / abs(raw[f"i(v{k})"]) for k in range(R_MC_COPIES)])
    return float(r.std(ddof=1) / r.mean())


def kit_mismatch(kit):
    """The MOS mismatch coefficients as the kit's model file writes them (sg13g2_moslv_mismatch.lib:
    delvto sigma = A / sqrt(m l w) with l, w in um, A in V um; factuo the same, relative)."""
    text = (kit.models / "sg13g2_moslv_mismatch.lib").read_text()
    out = {}
    for line in text.splitlines():
        t = line.replace("=", " ").split()
        if len(t) >= 3 and t[0].lower() == ".param" and t[1].startswith("sg13g2_lv_"):
            out[t[1]] = float(t[2])
    return {k: out[f"sg13g2_lv_{k}_mm"] for k in
            ("nmos_delvto", "pmos_delvto", "nmos_factuo", "pmos_factuo")}


# --------------------------------------------------------------------------------------------
# the benches and the Monte Carlo, as the project runs them
# --------------------------------------------------------------------------------------------

BENCHES = {"typical": ["op", "branches", "psrr_ac", "loop_noload", "loop_imax", "zout"],
           "typ_hot": ["op"], "slow_hot": ["dropout"], "fs_hot": ["dropout"], "ff_hot": ["op"]}


def bench_figures(netlist, name, cs, imax, workdir, jobs, ss):
    """The benches of BENCHES at the hand corners: ({corner: {figure: SI value}}, {corner: {bench: folder}})."""
    js = []
    for cname, benches in BENCHES.items():
        js += plan_jobs(netlist, name, [(cname, cs[cname])], imax, "schematic", workdir, ss, benches=benches)
    figs, errors = run_jobs(js, jobs, label="hand benches")
    if errors:
        raise BenchError("hand benches failed: " + "; ".join(errors[:3]))
    vals, folders = {}, {}
    for r in figs:
        vals.setdefault(r["corner"], {})[r["name"]] = r["value"] * ss["units"].get(r["unit"], 1.0)
    for u in js:
        for dk in unit_decks(*u):
            folders.setdefault(dk.corner_name, {})[dk.bench] = str(dk.folder)
    return vals, folders


def loop_readings(folder, tag):
    """|T| at the lowest frequency, its -3 dB frequency (log interpolation), crossover and phase
    margin, from Middlebrook's T of the bench."""
    from .loopgain import crossover
    f, t = read_loop(folder, tag)
    mag = np.abs(t)
    k = int(np.nonzero(mag < mag[0] / math.sqrt(2))[0][0])
    lf, lm = np.log10(f[k - 1:k + 1]), np.log10(mag[k - 1:k + 1])
    x = (math.log10(mag[0] / math.sqrt(2)) - lm[0]) / (lm[1] - lm[0])
    ugf, pm = crossover(f, t)
    return {"t0": float(mag[0]), "f3db": float(10 ** (lf[0] + x * (lf[1] - lf[0]))), "ugf": ugf, "pm": pm}


def zout_peaks(folder, tag):
    """[(fn, zeta)] of the bench's Zout resonances (gapass.damping's reading), for the printout."""
    f, (z,) = _complex_cols(Path(folder) / f"zout_{tag}.txt", 1)
    return [list(p) for p in damping.peak_dampings(f, z)]


def mc_vout_sigma(netlist, name, typ, imax, workdir, jobs, spec, runs):
    """sigma of VOUT at no load over `runs` fixed-seed runs at typical (gapass.mc, its op bench)."""
    from .mc import plan_mc
    js, ss = plan_mc(netlist, name, [("typical", typ, ["vout"])], imax, "schematic", workdir, runs, spec,
                     workers=jobs)
    figs, errors = run_jobs(js, jobs, label="hand mc")
    if errors:
        raise BenchError("hand Monte Carlo failed: " + "; ".join(errors[:3]))
    v = np.array([r["value"] for r in figs if r["name"] == "vout_noload"], dtype=float)
    return {"runs": int(len(v)), "mean": float(v.mean()), "sigma": float(v.std(ddof=1))}


# --------------------------------------------------------------------------------------------
# everything, in order
# --------------------------------------------------------------------------------------------

def gate_at_dropout(sweep, vin_nom, fall_pct):
    """VIN, VOUT and the gate voltage at the spec's dropout point (measure.dropout_crossing, the
    bench's own reading), from a falling VIN sweep at Imax."""
    vin, vout, vg = (np.asarray(sweep[k]) for k in ("vin", "vout", "vgate"))
    cross = dropout_crossing(vin, vout, vin_nom, fall_pct)
    if cross is None:
        raise BenchError("the VIN sweep does not reach the dropout point")
    vx, thr, ref = cross
    order = np.argsort(vin)
    return {"vin": vx, "vout": thr, "vout_nom": ref, "vgate": float(np.interp(vx, vin[order], vg[order]))}


def dropout_limit(spec):
    """The dropout row's limit in volts (spec.yaml)."""
    from .check import limit_of
    row = next(r for r in spec["rows"] if r["name"] == "dropout")
    return limit_of(row)[1] * spec["units"][row["unit"]]


def measure(size, workdir, jobs=2, mc_runs=None, log=print):
    """Every input of the hand analysis and every simulated counterpart, as one JSON-able dict."""
    spec, kit = load_spec(), find_kit()
    ss = spec_settings(spec)
    ldo = Ldo(size)
    devs = ldo.devices()
    work = Path(workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cs = corners(spec)
    sup, imax = spec["supply"], float(spec["sizes"][size]["imax"])
    vref, typ = sup["vref"], cs["typical"]
    netlist = work / f"{ldo.name}.sch.sp"
    netlist.write_text(ldo.spice())
    split, nosplit, held = Block(ldo), Block(ldo, split=False), Block(ldo, hold_fb=True)
    dro = spec["dropout"]
    a, b, step = dro["vin_sweep"]
    sweep = lambda: ("sweep", imax, a, b, -abs(step) if b < a else abs(step))
    t27, thot = typ["temp_c"], cs["typ_hot"]["temp_c"]
    v0 = typ["vin"]
    mm = spec["monte_carlo"]
    seg = next(d for d in devs if d.role == "divider")
    unit = next(d for d in devs if d.role == "pass")
    tasks = {
        "op": lambda: split.run(work / "op_typ", kit, typ, vref, [
            ("noload", t27, v0, vref, 0.0, True), ("imax", t27, v0, vref, imax, True),
            ("hot_noload", thot, v0, vref, 0.0, False)]),
        # the bias lines' ripple with the loop closed (the PSRR bench's state), and VIN -> VOUT with
        # the EA's feedback input held (H_ff read directly, for information)
        "ripple": lambda: split.supply(work / "ripple_typ", kit, typ, vref, [
            ("noload", t27, v0, 0.0), ("imax", t27, v0, imax)], ss["fpsrr"]),
        "h_ff": lambda: held.supply(work / "hff_typ", kit, typ, vref, [
            ("noload", t27, v0, 0.0), ("imax", t27, v0, imax)], ss["fpsrr"]),
        "op_nosplit": lambda: nosplit.run(work / "op_nosplit", kit, typ, vref, [
            ("noload", t27, v0, vref, 0.0, True), ("imax", t27, v0, vref, imax, True)]),
        "slow_hot": lambda: split.run(work / "op_slow_hot", kit, cs["slow_hot"], vref, [], sweep()),
        "fs_hot": lambda: split.run(work / "op_fs_hot", kit, cs["fs_hot"], vref, [], sweep()),
        # the EA's highest reach: VREF at 0 asks for VOUT = 0, the EA pulls the gate up all it can
        "ff_hot": lambda: split.run(work / "op_ff_hot", kit, cs["ff_hot"], vref, [
            ("noload", thot, cs["ff_hot"]["vin"], vref, 0.0, False),
            ("gate_high", thot, cs["ff_hot"]["vin"], 0.0, 0.0, False)]),
        "elements": lambda: element_values(work / "elements", kit, devs, typ, [t27, thot]),
        "rhigh_sigma": lambda: rhigh_sigma(work / "rhigh_mc", kit, seg, typ, mm["sections"], mm["seed_base"]),
    }
    out = {"size": size, "imax": imax, "vref": vref, "supply": sup, "dropout_spec": dro,
           "corners": cs, "params": ldo.p, "kit_mismatch": kit_mismatch(kit), "gate_net": split.gate_net,
           "psrr_hz": ss["fpsrr"], "dropout_limit": dropout_limit(spec),
           "devices": {d.name: {"kind": d.kind, "w": d.w, "l": d.l, "ng": d.ng, "m": d.m,
                                "nets": list(d.nets), "role": d.role} for d in devs}}
    log(f"hand: {len(tasks)} decks of our own, the benches at {len(BENCHES)} corners, "
        f"{mc_runs or mm['ci_runs']} Monte Carlo runs ({work})")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = {k: pool.submit(f) for k, f in tasks.items()}
        res = {k: f.result() for k, f in futs.items()}
    out.update(op=res["op"], op_nosplit=res["op_nosplit"], elements=res["elements"],
               rhigh_sigma_rel=res["rhigh_sigma"], ff_hot=res["ff_hot"], ripple=res["ripple"], h_ff=res["h_ff"])
    out["dropout_point"] = {c: gate_at_dropout(res[c]["sweep"], sup["vin_nom"], dro["fall_pct"])
                            for c in ("slow_hot", "fs_hot")}
    # the pass unit alone: triode at the dropout point of each corner, and its leakage at ff_hot
    # with the gate at the EA's highest reach and Vsd = VIN - VOUT nominal
    pu = {}
    for c, dp in out["dropout_point"].items():
        pu[c] = unit_op(work / f"unit_{c}", kit, unit, cs[c],
                        [("triode", dp["vin"], dp["vgate"], dp["vin"] - VSD_TRIODE)])["triode"]
    vin_ff = cs["ff_hot"]["vin"]
    gate_high = res["ff_hot"]["gate_high"]["v"][split.gate_net]
    pu["ff_hot_leak"] = unit_op(work / "unit_ff_hot", kit, unit, cs["ff_hot"],
                                [("leak", vin_ff, gate_high, sup["vout_nom"])])["leak"]
    out["pass_unit"] = pu
    bench, folders = bench_figures(netlist, ldo.name, cs, imax, work / "bench", jobs, ss)
    out["bench"] = bench
    tf = folders["typical"]
    out["loop"] = {t: loop_readings(tf[f"loop_{t}"], t) for t in ("noload", "imax")}
    out["zout_peaks"] = {t: zout_peaks(tf["zout"], t) for t in ("noload", "imax")}
    out["mc"] = mc_vout_sigma(netlist, ldo.name, typ, imax, work / "mc", jobs, spec, mc_runs or mm["ci_runs"])
    return out
