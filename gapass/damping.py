"""Damping of the closed-loop pole pairs seen at VOUT, two ways.

Primary (DC/AC bench `zout`, control lines benches/dcac/zout.j2 in the shared DC/AC circuit, so at
every corner): the closed-loop output impedance Zout(f) = V(vout) / I for a unit AC current
injected into VOUT (Izout), at no load, Imax/2 and Imax. Zout is fitted by a rational function
(vector fitting: zout_modes), whose poles are the closed-loop poles VOUT sees; the figure is the
least damping ratio zeta = -Re p / |p| of its significant oscillating pole pairs.

Second (transient deck `ring`, benches/ring.sp.j2): a small load step with a fast edge that ends
at each of the three loads; the free ring-down of VOUT after the edge is fitted by a sum of damped
exponentials (ringdown_modes: the matrix pencil, a least-squares fit of every mode at once) and
the figure is again the least zeta of its significant oscillating modes.

Why fits of every mode, and not the half-power width of each |Zout| peak or the decrement of two
extrema: the block rings with two or three pole pairs at once (December 2026, dll-2mA schematic,
typical, no load: 7.3 MHz at zeta 0.86, 38.7 MHz at 0.33, ~100 MHz at 0.85). Where two pairs lie
close they make one broad peak: at ss, res_wcs, cap_bcs, -40 C, 1.08 V the half-power width read
0.65 / 0.88 / 0.99 (no load / Imax/2 / Imax) where both fits found a pair at 0.47-0.48 / 0.59-0.60
/ 0.63 (24-29 MHz, beside pairs at 4 and 60 MHz); and a pair on the rising (inductive) part of
Zout makes no peak at all (at ss, res_bcs, cap_bcs, 125 C, 1.08 V the fits found pairs at
0.70-0.76 near 9 and 50 MHz; the half-power reading gave 1.0 at every load). On a lone pair the
half-power width is exact, and it read within 15 % of the fits at typical and at ff, -40 C: it
failed where two pairs meet. The second extremum of a sum of modes is not the first times exp(-pi zeta / sqrt(1 - zeta^2))
of any of them (the decrement read 0.6-0.75 at typical, no load), and one damped sinusoid plus a
slow exponential bends to the mix.

Significant: a pair counts when its swing in the step response is at least MODE_MIN of a scale:
for the Zout fit the largest |Zout| on the band (a property of the data), for the ring-down the
largest mode's swing, real ones included (fit artefacts and pole-zero doublets have next to
none). Why not the largest mode's swing for the Zout fit too: a near-critically damped pair (zeta
0.97-1.0, ~85 MHz on the extracted dll-2mA at ff, 125 C, no load) is fitted as poles with large,
cancelling residues whose swing moved from 1x to 23x max |Zout| from one Monte Carlo run to the
next, and in one run of 300 it pushed the 6.5 MHz regulation pair (zeta 0.544, swing 0.84 of
max |Zout|) below the threshold: that run read 1.0 between neighbours at 0.51-0.58. Against
max |Zout| that pair read 0.74-0.94 in every run. Both read the poles of the state the step ends in. A zeta of 1 or more is a real pole pair, which does not ring: both
readings give ZETA_NONE (1.0) for it, and when no pair oscillates.

Figures (spec.yaml unit "1"): damping_noload, damping_mid, damping_imax (primary) and
damping_noload_tran, damping_mid_tran, damping_imax_tran (second; measure.CROSSCHECKS)."""
import math

import numpy as np

from .spicetext import BenchError

ZETA_NONE = 1.0            # "no resonance": no oscillating pair, or zeta >= 1
LOADS = (("noload", 0.0), ("mid", 0.5), ("imax", 1.0))   # tag, load as a fraction of Imax
MODE_MIN = 0.1             # a pair counts from this fraction of the largest mode's swing

# ---- primary: Zout by .ac, fitted ----
ZOUT_PPD = 20              # .ac points a decade, AC_FMIN .. LOOP_FMAX (loopgain's band): the fit
                           # read the same zeta to 2e-4 on 10, 20, 40 and 80 on dll-2mA at five
                           # corners (December 2026; an analytic pair: tests/test_damping.py). Not
                           # fewer: at the 10 CI corners, both views (2026-12-17), 20 read within
                           # 0.3 % of 40 but 16 and 10 moved damping_noload at gm_noload_worst,
                           # extracted, from 0.721 (40) to 0.682 and 0.692 (the model order the fit
                           # settles on changes with the grid; 14 read 0.713)
VF_TOL = 1e-5              # model order: the fewest poles from VF_MIN_ORDER that fit Zout to this
VF_MIN_ORDER = 8           # relative error (dll-2mA: 8-12 poles, 1e-6-1e-7; at 1e-3 an 8-pole fit
VF_MAX_ORDER = 40          # put a spurious pair at 200 MHz). 40, not 24: extracted netlists at a few
                           # corners need 32 poles for 1e-5 (24 left 1.4e-5; zeta the same to 1e-3
                           # from 12 poles up), at 0.03 s a fit
VF_ITER = 10               # pole relocations per order (15 read the same zeta to 1e-3, 60 % slower)

# ---- second: ring-down after a small load step ----
# Step of 0.05 % of Imax (1 uA on dll-2mA): at no load the pass device carries only the divider's
# few uA, and the ringing must be the small-signal one of the state the step ends in. At ss,
# res_wcs, cap_bcs, -40 C, 1.08 V (December 2026) a 5 uA step swung VOUT 14 mV and read 0.41 where
# 0.5 and 1 uA read 0.48 (the Zout fit 0.474); at Imax/2, 1 and 5 uA read the same (0.593 / 0.592).
RING_STEP_FRAC = 0.0005
RING_T0 = 20e-9            # step edge starts here (s); the transient starts from the .op
RING_RISE = 1e-9           # edge: short against the fastest pair's period (13 ns at 73 MHz)
RING_DELAY = 2e-9          # the fit starts this long after the edge
RING_WINDOW = 600e-9       # and spans this long: two periods of the slowest pair seen (3 MHz at ss,
                           # -40 C; over 300 ns its fit moved the 28 MHz pair's zeta from 0.61 to
                           # 0.51, 600 ns and 1 us read the same)
RING_TMAX = 0.5e-9         # max time step, the fit's resampling step: 0.2 ns read within 1.9 % of it
                           # (damping_*_tran at the 10 CI corners, both views, 2026-12-17), a tenth of
                           # the 25 % cross-check, at half the cost (the ring was the costliest deck of
                           # the short form); 0.1 and 0.05 ns read as 0.2 ns to 1e-3
RING_DT = 0.5e-9           # the fit's uniform resampling (0.25 and 1 ns read within 0.5 %)
RING_FIT_TOL = 1e-3        # model order: the least that fits to this RMS fraction of the swing
RING_MAX_ORDER = 12
RING_FMAX = 0.25 / RING_DT  # modes above half the resampling's Nyquist frequency are artefacts


def zout_context(imax, ppd=ZOUT_PPD):
    """Template values of benches/dcac/zout.j2 (ppd: its .ac points a decade)."""
    from .loopgain import AC_FMIN, LOOP_FMAX
    return dict(loads=[(tag, frac * imax) for tag, frac in LOADS], ppd=ppd, fmin=f"{AC_FMIN:g}",
                fmax=f"{LOOP_FMAX:g}")


def significant_pairs(modes, fmin=0.0, fmax=math.inf, scale=None):
    """The oscillating modes s of [(s, swing)] (every mode, one of each pair) with Im s / 2 pi in
    [fmin, fmax) and a swing of at least MODE_MIN of `scale` (default: the largest mode's swing,
    real modes included): a response that does not ring (R || C) leaves its fit's stray pairs far
    below its real pole."""
    big = max((a for _, a in modes), default=0.0) if scale is None else scale
    return [s for s, a in modes if s.imag > 0 and fmin <= s.imag / (2 * math.pi) < fmax and a >= MODE_MIN * big]


def least_zeta(modes, fmin=0.0, fmax=math.inf, scale=None):
    """The least zeta = -Re s / |s| of the significant pairs (significant_pairs); at most ZETA_NONE,
    which it is when none oscillates. A growing pair reads negative."""
    return min([ZETA_NONE] + [-s.real / abs(s) for s in significant_pairs(modes, fmin, fmax, scale)])


# --------------------------------------------------------------------------------------------
# primary: the rational fit of Zout
# --------------------------------------------------------------------------------------------

def _vf_basis(s, poles):
    """Real-coefficient partial fractions: 1/(s-a) for a real pole, and for a pair p, p*:
    1/(s-p) + 1/(s-p*) and j/(s-p) - j/(s-p*) (coefficients c1, c2: residue c1 + j c2 at p)."""
    cols = []
    for p in poles:
        if p.imag:
            cols += [1 / (s - p) + 1 / (s - p.conjugate()), 1j / (s - p) - 1j / (s - p.conjugate())]
        else:
            cols.append(1 / (s - p.real) + 0j)
    return np.array(cols).T


def _lsq(a, b):
    """Real least squares of the complex equations a x = b, columns scaled to unit norm."""
    ar, br = np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag])
    sc = np.linalg.norm(ar, axis=0)
    sc[sc == 0] = 1.0
    return np.linalg.lstsq(ar / sc, br, rcond=None)[0] / sc


def _vf_relocate(poles, c):
    """New poles: the zeros of the weighting function 1 + sum c_k phi_k (eigenvalues of A - b c^T
    in the real form), unstable ones mirrored into the left half plane; one pole of each pair."""
    n = len(c)
    a, b, i = np.zeros((n, n)), np.zeros(n), 0
    for p in poles:
        if p.imag:
            a[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[i], i = 2.0, i + 2
        else:
            a[i, i], b[i], i = p.real, 1.0, i + 1
    ev = np.linalg.eigvals(a - np.outer(b, c))
    ev = np.where(ev.real > 0, -ev.real + 1j * ev.imag, ev)
    return [complex(e.real, 0.0) if abs(e.imag) <= 1e-9 * abs(e) else complex(e) for e in ev
            if e.imag >= -1e-9 * abs(e)]


def vector_fit(f, h, order, iterations=VF_ITER):
    """Rational fit of h(f) with `order` poles (B. Gustavsen and A. Semlyen, "Rational approximation
    of frequency domain responses by vector fitting", IEEE Trans. Power Delivery 14, 1999), each
    point weighted by 1/|h| (relative error): (poles, residues, largest relative error). Start:
    lightly damped pairs spread evenly in log f over the band."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    s, w = 2j * np.pi * f, 1.0 / np.abs(h)
    poles = [complex(-2 * np.pi * x / 100, 2 * np.pi * x)
             for x in np.logspace(np.log10(f[0]), np.log10(f[-1]), order // 2)]
    for _ in range(iterations):
        phi = _vf_basis(s, poles)
        x = _lsq(np.hstack([phi, np.ones((len(s), 1)), s[:, None], -h[:, None] * phi]) * w[:, None], h * w)
        poles = _vf_relocate(poles, x[phi.shape[1] + 2:])
    phi = _vf_basis(s, poles)
    a = np.hstack([phi, np.ones((len(s), 1)), s[:, None]])
    x = _lsq(a * w[:, None], h * w)
    err = float(np.max(np.abs(a @ x - h) / np.abs(h)))
    res, k = [], 0
    for p in poles:
        res.append(complex(x[k], x[k + 1]) if p.imag else complex(x[k]))
        k += 2 if p.imag else 1
    return poles, res, err


def zout_modes(f, z, tol=VF_TOL, max_order=VF_MAX_ORDER):
    """[(pole, swing)] of the fewest poles that fit Zout(f) to `tol` (pairs by one pole each): swing =
    2 |r / p| for a pair, |r / p| for a real pole, its amplitude in the response of VOUT to a unit
    load step (the step response, Zout / s)."""
    best = math.inf
    for order in range(VF_MIN_ORDER, max_order + 1, 2):
        poles, res, err = vector_fit(f, z, order)
        best = min(best, err)
        if err <= tol:
            return [(p, (2 if p.imag else 1) * abs(r / p)) for p, r in zip(poles, res)]
    raise BenchError(f"Zout fit: {max_order} poles leave {best:.2g} relative error, more than {tol:g}")


def zout_damping(f, z):
    """The least zeta of the significant oscillating pole pairs of Zout(f) (ZETA_NONE if none),
    significant against the largest |Zout| on the band (module doc)."""
    return least_zeta(zout_modes(f, z), fmax=float(f[-1]), scale=float(np.abs(z).max()))


def peak_dampings(f, z):
    """[(fn, zeta)] of the significant pole pairs of Zout(f), its resonances, by natural frequency:
    the pairs zout_damping takes the least of."""
    pairs = sorted(significant_pairs(zout_modes(f, z), fmax=float(f[-1]), scale=float(np.abs(z).max())), key=abs)
    return [(abs(s) / (2 * math.pi), -s.real / abs(s)) for s in pairs]


def zout_parse(folder):
    from .measure import _complex_cols
    out = {}
    for tag, _ in LOADS:
        f, (z,) = _complex_cols(folder / f"zout_{tag}.txt", 1)
        out[f"damping_{tag}"] = zout_damping(f, z)
    return out


# --------------------------------------------------------------------------------------------
# second: the ring-down
# --------------------------------------------------------------------------------------------

def ring_steps(imax, frac=RING_STEP_FRAC):
    """[(tag, load before the edge, load change at the edge)]: each step ends at its load; it comes
    from above (a load drop), at Imax from below (the block's load stays inside 0 .. Imax)."""
    di = frac * imax
    return [(tag, f * imax + (di if f < 1 else -di), -di if f < 1 else di) for tag, f in LOADS]


def ring_lines(steps, t0=RING_T0, rise=RING_RISE, t_stop=RING_T0 + RING_RISE + RING_DELAY + RING_WINDOW,
               t_max=RING_TMAX, out=""):
    """Sources and .control lines of the ring-down runs, one transient per step: Ibase holds the
    load before the edge, Gstep adds the change on a 0 -> 1 V edge of Vstep. Needs node vout."""
    lines = ["Ibase vout 0 DC 0", f"Vstep vstep 0 PWL(0 0 {t0:g} 0 {t0 + rise:g} 1)", "Gstep vout 0 vstep 0 0",
             ".control", "set wr_vecnames", "set wr_singlescale", "set numdgt = 12"]
    for tag, i0, di in steps:
        lines += ["destroy all", f"alter ibase dc={i0:.9g}", f"alter gstep gain={di:.9g}",
                  f"tran {t_max:g} {t_stop:g} 0 {t_max:g}", f"wrdata {out}ring_{tag}.txt v(vout)"]
    return "\n".join(lines + ["alter ibase dc=0", "alter gstep gain=0", ".endc"])


def _pencil(y, dt, order, svd):
    """Modes (s, complex amplitude at the first sample) of an order-`order` matrix pencil on the
    samples y (Y. Hua and T. K. Sarkar, "Matrix pencil method for estimating parameters of
    exponentially damped/undamped sinusoids in noise", IEEE Trans. ASSP 38, 1990): the signal
    subspace from the SVD of the Hankel matrix, its shift invariance gives the poles, least squares
    the amplitudes."""
    v = svd[:order].T
    zk = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:])
    vander = np.vander(zk, len(y), increasing=True).T
    amp, *_ = np.linalg.lstsq(vander, y.astype(complex), rcond=None)
    rms = float(np.sqrt(np.mean(np.abs(vander @ amp - y) ** 2)))
    return np.log(zk.astype(complex)) / dt, amp, rms


def ringdown_modes(t, v, t_start, window=RING_WINDOW, dt=RING_DT, tol=RING_FIT_TOL, max_order=RING_MAX_ORDER):
    """[(s, amplitude)] of the fewest damped exponentials that fit v(t) - v(end of window) on
    [t_start, t_start + window] to `tol` of its swing (RMS)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t[-1] < t_start + window - dt:
        raise BenchError(f"ring-down ends at {t[-1]:g} s, before the fit window {t_start + window:g} s")
    tu = t_start + np.arange(int(round(window / dt))) * dt
    y = np.interp(tu, t, v)
    y = y - y[-1]
    swing = float(np.max(np.abs(y)))
    if swing == 0.0:
        return []
    hank = np.lib.stride_tricks.sliding_window_view(y, len(y) // 3 + 1)
    svd = np.linalg.svd(hank, full_matrices=False)[2]
    best = None
    for order in range(1, max_order + 1):
        s, amp, rms = _pencil(y, dt, order, svd)
        if best is None or rms < best[2]:
            best = (s, amp, rms)
        if rms <= tol * swing:
            return list(zip(s, amp))
    raise BenchError(f"ring-down fit: {max_order} modes leave {best[2] / swing:.2g} of the swing (RMS), "
                     f"more than {tol:g}")


def ringdown_damping(t, v, t_start, window=RING_WINDOW, **kw):
    """The least zeta of the significant oscillating modes of the ring-down (least_zeta), ZETA_NONE
    when none oscillates. A mode's swing is its largest in the window: at the start for a
    decaying mode, at the end for a growing one (an unstable pair starts small). A mode counts as
    oscillating only if a whole period fits the window: slower "pairs" are how a fit bends a slow
    settling tail (a 3 us exponential over the window read as a 0.15 MHz pair)."""
    modes = [(s, (2 if abs(s.imag) > 1e-6 * abs(s) else 1) * abs(a) * math.exp(max(0.0, s.real * window)))
             for s, a in ringdown_modes(t, v, t_start, window=window, **kw)]
    return least_zeta(modes, fmin=1.0 / window, fmax=RING_FMAX)


def ring_parse(folder, t_start=RING_T0 + RING_RISE + RING_DELAY):
    from .measure import _real_cols
    out = {}
    for tag, _ in LOADS:
        d = _real_cols(folder / f"ring_{tag}.txt")
        out[f"damping_{tag}_tran"] = ringdown_damping(d[:, 0], d[:, 1], t_start)
    return out
