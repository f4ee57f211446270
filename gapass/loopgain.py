"""Loop gain at the EA-to-pass break: the ngspice control lines of Middlebrook's double injection
and of Tian's two-injection formula, and the reading of T: crossover (UGF, phase margin) and gain
margin. The break itself is spicetext.split_gate."""
import math
from pathlib import Path

import numpy as np

from .measure import _complex_cols
from .spicetext import BenchError

AC_FMIN = 1.0              # Hz: "from 1 Hz (or DC)"
# AC grids, points a decade: each as fine as its reading needs, taken as: the grid at twice the
# points moves none of the figures read from it by more than 1/10 of that figure's cross-check
# tolerance (measure.CROSSCHECKS) at any of spec.yaml's 10 CI corners, both views of dll-2mA
# (runs of 2026-12-17 on branch i16-solves over 443248a: the AC benches at the CI corners with the
# grids at 2x, 1x, 0.7x and 0.5x the ones before; tests/test_grids.py holds it at typical). Middlebrook's T is read by straight lines between
# grid points (crossover): at 14 a decade the phase margin is 0.07 deg and the UGF 0.08 % from
# their reading on 40; at 10 a decade 0.19 deg (pm_noload, damping_worst, extracted).
AC_PPD = 14                # Middlebrook's grid (20 until 2026-12-17)
LOOP_FMAX = 10e9           # Hz
# Tian loop gain: its own grid. ngspice's meas reads |T| = 1 by straight lines in linear f: at 32
# a decade the UGF is 0.14 % from its reading on 64, at 24 0.24 %, at 16 0.56 % (tolerance 2 %).
TIAN_PPD = 32
# Gain margin: -dB |T| where the unwrapped phase of T first reaches -180 deg, read on cubic splines
# of the phase and of log |T| against log f, GM_READ_PPD points a decade. The extracted loop's
# phase runs within a few degrees of -180 for up to a decade at Imax: read by straight lines
# between its grid points, Middlebrook's grid (then 20 a decade) and Tian's (32) put the crossing
# up to a decade apart and the margins 5 dB apart at 5 of 405 corners; on the splines the two agree
# to 0.02 dB at all 1620 loops of a sweep (both views, both loads; December 2026). On Middlebrook's
# 14 a decade the margin is within 0.003 dB of its reading on 40 at the 10 CI corners, both views.
GM_READ_PPD = 2000
GM_PHASE = -180.0


def middlebrook_control(tag, fmin=AC_FMIN, fmax=LOOP_FMAX, ppd=AC_PPD, vprobe="vprobe", iinj="iinj",
                        ea_node="brk_ea", pass_node="brk_p", out="", op_lines=""):
    """ngspice .control lines for the two .ac runs. The deck must hold
    `Vprobe <pass_node> <ea_node> DC 0 AC 1` and `Iinj 0 <pass_node> DC 0 AC 0`; both AC
    magnitudes are 0 again afterwards. op_lines: run at the operating point of the first .ac
    (its plot, which `.option keepopinfo` keeps just before the .ac's own)."""
    vecs = f"v({ea_node}) v({pass_node}) i({vprobe})"
    at_op = ["* readings of other benches at this operating point", "setplot previous", op_lines] if op_lines else []
    return "\n".join([
        "destroy all", f"alter {vprobe} acmag=1", f"alter {iinj} acmag=0",
        f"ac dec {ppd} {fmin:g} {fmax:g}", f"wrdata {out}lg_v_{tag}.txt {vecs}", *at_op,
        "destroy all", f"alter {vprobe} acmag=0", f"alter {iinj} acmag=1",
        f"ac dec {ppd} {fmin:g} {fmax:g}", f"wrdata {out}lg_i_{tag}.txt {vecs}",
        f"alter {iinj} acmag=0",
    ])


def tian_control(tag, fmin=AC_FMIN, fmax=LOOP_FMAX, ppd=TIAN_PPD, vprobe="vtx", iinj="itx", node="brk_p",
                 out=""):
    """ngspice .control lines for Tian's two-injection loop gain (R. Tian et al., "Striving for
    small-signal stability", IEEE Circuits & Devices 2001), computed by ngspice itself. The deck must
    hold `Vtx <node> <ea_node> DC 0 AC 0` and `Itx 0 <node> DC 0 AC 0` (node: the pass side).
    Run 1, voltage source only: B = probe current from the EA side to the pass side, D = v(node);
    run 2, current source only: A, C the same. T = X / (1 - X), X = 2 (A D - B C) - A + D
    (Tian's "loop gain" is -T). Writes T (tian_t_<tag>.txt; its gain margin is read from it by
    gain_margin), and `t_dc` and `ugf pm` (tian_<tag>.txt), each on a line of its own: |T| = 1 falling and the phase -180 deg falling, read by meas
    (linear interpolation), PM = 180 + continuous phase of T at |T| = 1."""
    ac = f"ac dec {ppd} {fmin:g} {fmax:g}"
    return "\n".join([
        "destroy all",
        f"alter {vprobe} acmag=1", f"alter {iinj} acmag=0", ac, "set tian_v = $curplot",
        f"alter {vprobe} acmag=0", f"alter {iinj} acmag=1", ac, f"alter {iinj} acmag=0",
        f"let tian_b = -{{$tian_v}}.{vprobe}#branch", f"let tian_d = {{$tian_v}}.v({node})",
        f"let tian_a = -{vprobe}#branch", f"let tian_c = v({node})",
        "let tian_x = 2 * (tian_a * tian_d - tian_b * tian_c) - tian_a + tian_d",
        "let tian_t = tian_x / (1 - tian_x)",
        "let tian_mag = mag(tian_t)", "let tian_ph = cph(tian_t) * 180 / pi",
        "let t_dc = real(tian_t[0])",
        f"wrdata {out}tian_t_{tag}.txt tian_t",
        "set numdgt = 12",
        # each reading on a line of its own: a meas that finds no crossing loses only its own
        f"print t_dc > {out}tian_{tag}.txt",
        "meas ac ugf when tian_mag=1 fall=1",
        "meas ac ph_ugf find tian_ph when tian_mag=1 fall=1",
        "let pm = 180 + ph_ugf",
        f"print ugf pm >> {out}tian_{tag}.txt",
    ])


def read_loop(folder, tag):
    """(f, T) from the two runs: Tv = -v(ea)/v(pass) with the voltage probe, Ti = i_ea/i_pass with
    the unit current injected into the pass-side node (i_ea = i(vprobe), i_pass = 1 - i_ea),
    T = (Tv Ti - 1) / (Tv + Ti + 2); positive at DC for negative feedback."""
    f, (va, vp, _) = _complex_cols(Path(folder) / f"lg_v_{tag}.txt", 3)
    f2, (_, _, ia) = _complex_cols(Path(folder) / f"lg_i_{tag}.txt", 3)
    if len(f) != len(f2) or not np.allclose(f, f2):
        raise BenchError("loop gain runs have different frequency grids")
    tv = -va / vp
    ti = ia / (1.0 - ia)
    return f, (tv * ti - 1.0) / (tv + ti + 2.0)


def crossover(f, t):
    """(ugf, pm): first frequency where |T| falls through 1 (log-log interpolation), and
    PM = 180 deg + phase(T) there, with the phase unwrapped from the lowest frequency. NaN if T
    does not start above 1 or never falls to 1 in the sweep."""
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360.0 * np.round(ph[0] / 360.0)
    if mag[0] <= 1.0:
        return math.nan, math.nan
    below = np.nonzero(mag <= 1.0)[0]
    if len(below) == 0:
        return math.nan, math.nan
    k = below[0]
    lf, lm = np.log10(f[k - 1:k + 1]), np.log10(mag[k - 1:k + 1])
    x = (0.0 - lm[0]) / (lm[1] - lm[0])
    ugf = 10 ** (lf[0] + x * (lf[1] - lf[0]))
    phase = ph[k - 1] + x * (ph[k] - ph[k - 1])
    return float(ugf), float(180.0 + phase)


# --------------------------------------------------------------------------------------------
# reading results
# --------------------------------------------------------------------------------------------

def gain_margin(f, t, phase=GM_PHASE, ppd=GM_READ_PPD):
    """-20 log10 |T| where the phase of T (unwrapped from the lowest frequency, 0 deg at DC for
    negative feedback) first falls through `phase`, both read on cubic splines against log f
    (see GM_READ_PPD). NaN if the phase never gets there in the sweep."""
    from scipy.interpolate import CubicSpline
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360.0 * np.round(ph[0] / 360.0)
    lf = np.log10(f)
    x = np.arange(lf[0], lf[-1], 1.0 / ppd)
    p = CubicSpline(lf, ph)(x)
    past = np.nonzero(p <= phase)[0]
    if len(past) == 0 or past[0] == 0:
        return math.nan
    k = past[0]
    xc = x[k - 1] + (phase - p[k - 1]) / (p[k] - p[k - 1]) * (x[k] - x[k - 1])
    return float(-20.0 * CubicSpline(lf, np.log10(np.abs(t)))(xc))
