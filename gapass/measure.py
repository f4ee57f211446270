"""Figures from what the decks write: readers of ngspice's text output, the loop-gain arithmetic
(Middlebrook's T, crossover, gain margin), dropout from a sweep, a sine fit, and the comparison of
each primary figure with its independent second measurement (CROSSCHECKS)."""
import math
from pathlib import Path

import numpy as np

from .spicetext import BenchError

PSRR_TRAN_PTS = 400        # resampling points per period of the sine fit


def _complex_cols(path, n):
    d = np.atleast_2d(np.loadtxt(path, skiprows=1))
    if d.shape[1] != 1 + 2 * n:
        raise BenchError(f"{path}: expected {1 + 2 * n} columns, found {d.shape[1]}")
    return d[:, 0], [d[:, 1 + 2 * k] + 1j * d[:, 2 + 2 * k] for k in range(n)]


def _real_cols(path):
    """wrdata text (wr_vecnames, wr_singlescale): column 0 is the scale (for .op, a copy of the
    first vector), then one column per real vector."""
    p = Path(path)
    if not p.exists():
        raise BenchError(f"{p.name} was not written")
    d = np.atleast_2d(np.loadtxt(p, skiprows=1))
    if not np.all(np.isfinite(d)):
        raise BenchError(f"{p.name} holds non-finite values")
    return d


def _named(path):
    """{vector name: column} of a wrdata file of real vectors (the scale column left out)."""
    p = Path(path)
    if not p.exists():
        raise BenchError(f"{p.name} was not written")
    names = p.read_text().splitlines()[0].split()
    d = _real_cols(p)
    if d.shape[1] != len(names):
        raise BenchError(f"{p.name}: {len(names)} names, {d.shape[1]} columns")
    return {n: d[:, k] for k, n in enumerate(names) if k > 0}


def dropout_crossing(vin, vout, vin_nom, fall_pct):
    """(VIN, VOUT, VOUT(vin_nom)) at the highest VIN (at or below vin_nom) where VOUT has fallen
    fall_pct % below VOUT(vin_nom); linear interpolation between sweep points. None if it never
    falls that far. The one reading of the spec's dropout point (the bench, the hand analysis)."""
    order = np.argsort(vin)[::-1]                       # descending VIN
    vin, vout = np.asarray(vin)[order], np.asarray(vout)[order]
    if not vin.min() <= vin_nom <= vin.max():
        raise BenchError(f"the VIN sweep does not cover {vin_nom} V")
    ref = float(np.interp(vin_nom, vin[::-1], vout[::-1]))
    thr = ref * (1.0 - fall_pct / 100.0)
    below = np.nonzero((vin <= vin_nom) & (vout < thr))[0]
    if len(below) == 0:
        return None
    k = below[0]
    if vin[k - 1] > vin_nom:                            # fell right below nominal: no bracket above
        v_hi, o_hi = vin_nom, ref
    else:
        v_hi, o_hi = vin[k - 1], vout[k - 1]
    x = (o_hi - thr) / (o_hi - vout[k])
    return float(v_hi + x * (vin[k] - v_hi)), thr, ref


def dropout_from_sweep(vin, vout, vin_nom, fall_pct):
    """VIN - VOUT at the dropout point (dropout_crossing); NaN if VOUT never falls that far."""
    cross = dropout_crossing(vin, vout, vin_nom, fall_pct)
    return math.nan if cross is None else float(cross[0] - cross[1])


def sine_amplitude(t, y, freq, t0):
    """Amplitude of the `freq` component of y(t) over the whole periods from t0 to the end,
    by least squares on a uniform resampling (offset + sin + cos)."""
    period = 1.0 / freq
    n_per = int(math.floor((t[-1] - t0) / period + 1e-9))
    if n_per < 1:
        raise BenchError("transient shorter than one period")
    tu = t0 + np.arange(n_per * PSRR_TRAN_PTS) * period / PSRR_TRAN_PTS
    yu = np.interp(tu, t, y)
    w = 2 * np.pi * freq * tu
    a = np.column_stack([np.ones_like(tu), np.sin(w), np.cos(w)])
    c, *_ = np.linalg.lstsq(a, yu, rcond=None)
    return float(math.hypot(c[1], c[2]))


def _printed(path):
    """{name: value} from ngspice `print a b > file` lines (`name = value`)."""
    p = Path(path)
    if not p.exists():
        raise BenchError(f"{p.name} was not written")
    out = {}
    for line in p.read_text().splitlines():
        if "=" in line:
            k, v = line.split("=", 1)
            out[k.strip()] = float(v.split()[0])
    return out


def _db_atten(h):
    return float(-20.0 * np.log10(np.abs(h)))


# --------------------------------------------------------------------------------------------

# (independent, primary, tolerance, unit of the tolerance): loose enough for the two methods'
# numerical differences, tight enough to catch a factor of 2 or a swapped sign.
# "zeta" (the damping pairs): relative to the primary, compared only where the pair is resonant
# enough to read (either value below ZETA_GATE); a value above damping.ZETA_NONE (1, the most
# either reading gives) is no reading at all and always flagged. Either value, not both: a
# resonance one method sees and the other does not is a disagreement, and a factor of 2 that
# lifts one reading past the gate must still be caught. The fit of Zout and the fit of the
# ring-down agreed within 7.7 % at the six corners where a sweep of dll-2mA ran the ring-down
# (schematic, December 2026; both fit overlapping, heavily damped modes); 25 % leaves room for the
# extracted view's extra poles, and a factor of 2 (50 % or 100 % off) is far outside.
# ZETA_GATE 0.6 (1.2x the 0.5 limit), not 0.8: on the redesigned block the two methods read 0.66 /
# 0.88 and 0.70 / 0.90 at two -40 C corners, each counting a well-damped pair near its own
# significance threshold (damping.MODE_MIN) that the other leaves out. Above 0.6 on both sides no
# reading is near the limit; every factor of 2 that could hide a miss (a true zeta below 0.5 read
# as 1 or more) leaves the other reading below 0.6 and is caught.
ZETA_GATE = 0.6
CROSSCHECKS = [
    ("iq_branches", "iq", 0.01, "rel"),
    ("vout_noload_tran", "vout_noload", 0.5e-3, "V"),
    ("psrr_100k_tran", "psrr_at_100k", 0.5, "dB"),
    ("load_regulation_op", "load_regulation", 0.05, "mV"),
    ("vout_imax_tran", "vout_imax", 0.5e-3, "V"),
    ("dropout_op", "dropout", 3.0, "mV"),
    ("psrr_100k_oct", "psrr_100k", 0.5, "dB"),
    ("pm_noload_tian", "pm_noload", 1.0, "deg"),
    ("ugf_noload_tian", "ugf_noload", 0.02, "rel"),
    ("pm_imax_tian", "pm_imax", 1.0, "deg"),
    ("ugf_imax_tian", "ugf_imax", 0.02, "rel"),
    ("step_undershoot_g", "step_undershoot", 0.03, "rel"),
    ("gm_noload_tian", "gm_noload", 0.5, "dB"),
    ("gm_imax_tian", "gm_imax", 0.5, "dB"),
    ("line_regulation_op", "line_regulation", 0.001, "mV"),   # the line bench runs at reltol 1e-5
    ("damping_noload_tran", "damping_noload", 0.25, "zeta"),
    ("damping_mid_tran", "damping_mid", 0.25, "zeta"),
    ("damping_imax_tran", "damping_imax", 0.25, "zeta"),
]


def crosscheck(figures):
    """Disagreements between each independent measurement and its primary, per (corner, view):
    a list of text lines, empty when all agree. A figure without value, or a second measurement
    without its primary, counts as a disagreement; a pair whose second bench did not run at a
    corner (the full sweep runs the transient benches only at some corners) is not compared
    there (test_build holds every figure present at every CI corner). Damping pairs: see
    CROSSCHECKS."""
    from .damping import ZETA_NONE
    val = {(f["name"], f["corner"], f["view"]): f["value"] for f in figures}
    keys = sorted({(f["corner"], f["view"]) for f in figures})
    bad = []
    for corner, view in keys:
        for sec, prim, tol, how in CROSSCHECKS:
            if (sec, corner, view) not in val:
                continue        # its bench did not run here (a sweep runs transients at some corners)
            a, b = val.get((sec, corner, view)), val.get((prim, corner, view))
            if a is None or b is None:
                bad.append(f"{corner}/{view}: {sec} or {prim} not measured")
                continue
            if how == "zeta":
                off = [n for n, x in ((sec, a), (prim, b)) if x > ZETA_NONE]
                if off:
                    bad.append(f"{corner}/{view}: {sec}={a:.6g} vs {prim}={b:.6g}: {' and '.join(off)} "
                               f"above {ZETA_NONE:g}, which no reading gives")
                    continue
                if min(a, b) >= ZETA_GATE:
                    continue        # neither resonates enough to read a damping from
            err = abs(a - b) / max(abs(b), 1e-30) if how in ("rel", "zeta") else abs(a - b)
            if err > tol:
                bad.append(f"{corner}/{view}: {sec}={a:.6g} vs {prim}={b:.6g} ({how} {err:.3g} > {tol:g})")
        p, pa = val.get(("psrr_100k", corner, view)), val.get(("psrr_at_100k", corner, view))
        if p is not None and pa is not None and p > pa + 1e-9:
            bad.append(f"{corner}/{view}: psrr_100k {p:.4g} above its own 100 kHz point {pa:.4g}")
    return bad


