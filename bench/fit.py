# ---------------------------------------------------------------------------
# fit.py : pole-zero, tanh and line fits of block runs
# ---------------------------------------------------------------------------
import math

import numpy as np
from scipy import optimize

ZERO_FLOOR_HZ = 1e6        # a zero below this is held here
POLE_CEILING_HZ = 1e12     # a pole above this no longer shapes the band
VLIM_CEILING = 100.0       # limit of a stage that never compresses in its sweep


class FitError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------
def _vectors(x, y, name_x, name_y, least=3, complex_y=False):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=complex if complex_y else float)
    except (TypeError, ValueError):
        raise FitError(f"{name_x} and {name_y} must be numbers") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{name_x} and {name_y} must be one-dimensional and of equal length")
    if x.size < least:
        raise FitError(f"{x.size} points given, at least {least} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name_x} or {name_y} holds a non-finite value")
    return x, y


def _magnitude(frequency, response, least):
    """Checked frequencies and the magnitude of a response, complex or not."""
    frequency, response = _vectors(frequency, response, "frequency", "response", least=least,
                                   complex_y=True)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and increasing")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise FitError("a response holds a magnitude of zero")
    return frequency, magnitude


# ---------------------------------------------------------------------------
# Line
# ---------------------------------------------------------------------------
def line(x, y):
    """Least-squares line; returns dict(slope, intercept, rms) in the units of y."""
    x, y = _vectors(x, y, "x", "y", least=2)
    if np.ptp(x) == 0.0:
        raise FitError("every x is the same, so the line has no slope")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return {"slope": float(slope), "intercept": float(intercept),
            "rms": float(np.sqrt(np.mean(residual ** 2)))}


def detector_gain(phase_ps, current_a, lock_phase_ps, ui_s, span_ps):
    """Slope of the mean ctrl current against phase near the lock point, in A/rad.

    The points within span_ps of lock_phase_ps are fitted, so the figure is the
    large-signal gain of the switched vtoi pair, not its small-signal Gm.
    """
    phase, current = _vectors(phase_ps, current_a, "phase", "current", least=3)
    if not (math.isfinite(lock_phase_ps) and ui_s > 0 and span_ps > 0):
        raise FitError("lock phase, unit interval and span must be finite, the last two positive")
    ui_ps = ui_s * 1e12
    distance = (phase - lock_phase_ps + ui_ps / 2) % ui_ps - ui_ps / 2
    near = np.abs(distance) <= span_ps
    if near.sum() < 3:
        raise FitError(f"only {int(near.sum())} sweep points lie within {span_ps} ps of the lock point")
    fitted = line(distance[near], current[near])
    per_rad = fitted["slope"] * ui_ps / (2 * math.pi)
    return {"kpd_a_per_rad": per_rad, "offset_a": fitted["intercept"], "rms_a": fitted["rms"],
            "points": int(near.sum())}


def tuning_gain(ctrl_v, freq_hz, low_v=None, high_v=None):
    """K_VCO of one band in Hz/V, the line through its table between low_v and high_v."""
    ctrl, freq = _vectors(ctrl_v, freq_hz, "ctrl", "frequency", least=2)
    keep = np.ones(ctrl.size, dtype=bool)
    if low_v is not None:
        keep &= ctrl >= low_v
    if high_v is not None:
        keep &= ctrl <= high_v
    if keep.sum() < 2:
        raise FitError("fewer than two table rows lie in the ctrl range")
    return line(ctrl[keep], freq[keep])["slope"]


# ---------------------------------------------------------------------------
# Pole-zero response
# ---------------------------------------------------------------------------
def pole_zero_response(frequency, gain, fz, fp1, fp2):
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))


def pole_zero(frequency, response, f_max=None):
    """Fit gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) to a measured magnitude.

    response may be complex or a magnitude. Only the magnitude is fitted, in dB
    on the given frequencies, so the result is the minimum-phase stage that
    matches it. Returns dict(gain, fz_hz, fp1_hz, fp2_hz, rms_db), fp1 <= fp2.
    """
    frequency, magnitude = _magnitude(frequency, response, least=6)
    if f_max is not None:
        keep = frequency <= f_max
        frequency, magnitude = frequency[keep], magnitude[keep]
        if frequency.size < 6:
            raise FitError(f"fewer than six points below {f_max:.3g} Hz")
    target = 20 * np.log10(magnitude)

    def residual(theta):
        gain, fz, fp1, fp2 = 10.0 ** theta
        return 20 * np.log10(np.abs(pole_zero_response(frequency, gain, fz, fp1, fp2))) - target

    # starting points around the peak
    low_gain = magnitude[0]
    peak = frequency[int(np.argmax(magnitude))]
    top = frequency[-1]
    lower = np.log10([low_gain / 1e3, ZERO_FLOOR_HZ, ZERO_FLOOR_HZ, ZERO_FLOOR_HZ])
    upper = np.log10([low_gain * 1e3, POLE_CEILING_HZ, POLE_CEILING_HZ, POLE_CEILING_HZ])
    best = None
    for fz in (peak / 8, peak / 3, peak, top / 2):
        for fp1, fp2 in ((peak, 2 * top), (peak * 1.5, 4 * top), (top, 10 * top), (2 * fz, 3 * fz)):
            start = np.clip(np.log10([low_gain, fz, fp1, fp2]), lower + 1e-6, upper - 1e-6)
            found = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale=0.3,
                                           xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
            if best is None or found.cost < best.cost:
                best = found
    gain, fz, fp1, fp2 = 10.0 ** best.x
    fp1, fp2 = sorted((fp1, fp2))
    return {"gain": float(gain), "fz_hz": float(fz), "fp1_hz": float(fp1), "fp2_hz": float(fp2),
            "rms_db": float(np.sqrt(np.mean(best.fun ** 2)))}


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------
def tanh_curve(x, gain, vlim, offset_in=0.0, offset_out=0.0):
    return offset_out + vlim * np.tanh(gain * (np.asarray(x, dtype=float) - offset_in) / vlim)


def compression(x, y):
    """Fit y = y0 + vlim tanh(gain (x - x0) / vlim) to a DC transfer sweep.

    Returns dict(gain, vlim, offset_in, offset_out, rms). A stage that stays
    linear over the whole sweep gets vlim at VLIM_CEILING.
    """
    x, y = _vectors(x, y, "input", "output", least=8)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.ptp(x) == 0.0:
        raise FitError("the sweep holds one input value")
    slope = np.gradient(y, x)
    gain0 = float(slope[int(np.argmax(np.abs(slope)))])
    if gain0 == 0.0:
        raise FitError("the output does not move with the input")
    swing0 = max(np.ptp(y) / 2, 1e-6)

    def residual(theta):
        gain, log_vlim, offset_in, offset_out = theta
        return tanh_curve(x, gain, 10.0 ** log_vlim, offset_in, offset_out) - y

    lower = [-np.inf, math.log10(swing0 / 100), x[0], -np.inf]
    upper = [np.inf, math.log10(VLIM_CEILING), x[-1], np.inf]
    best = None
    for scale in (0.5, 1.0, 2.0, 10.0):
        start = [gain0, math.log10(min(swing0 * scale, VLIM_CEILING / 2)),
                 float(np.clip(x[int(np.argmin(np.abs(y - np.median(y))))], x[0], x[-1])),
                 float(np.median(y))]
        found = optimize.least_squares(residual, start, bounds=(lower, upper),
                                       xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=4000)
        if best is None or found.cost < best.cost:
            best = found
    gain, log_vlim, offset_in, offset_out = best.x
    return {"gain": float(gain), "vlim": float(10.0 ** log_vlim), "offset_in": float(offset_in),
            "offset_out": float(offset_out), "rms": float(np.sqrt(np.mean(best.fun ** 2)))}


# ---------------------------------------------------------------------------
# Single pole and the loop filter
# ---------------------------------------------------------------------------
def single_pole(frequency, response):
    """Fit gain / (1 + s/wp) to a measured magnitude; returns dict(gain, fp_hz, rms_db)."""
    frequency, magnitude = _magnitude(frequency, response, least=4)
    target = 20 * np.log10(magnitude)

    def residual(theta):
        gain, fp = 10.0 ** theta
        return 20 * np.log10(gain / np.abs(1 + 1j * frequency / fp)) - target

    start = [math.log10(magnitude[0]), math.log10(frequency[len(frequency) // 2])]
    found = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    gain, fp = 10.0 ** found.x
    return {"gain": float(gain), "fp_hz": float(fp), "rms_db": float(np.sqrt(np.mean(found.fun ** 2)))}


def filter_impedance(frequency, r, c, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    series = r + 1 / (s * c)
    return series / (1 + s * c2 * series)


def loop_filter(frequency, impedance):
    """R, C and shunt C2 of (R + 1/sC) in parallel with 1/sC2, from a complex impedance."""
    frequency, impedance = _vectors(frequency, impedance, "frequency", "impedance", least=6,
                                    complex_y=True)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and increasing")
    if np.any(impedance == 0):
        raise FitError("an impedance of zero was given")

    def residual(theta):
        ratio = np.log(filter_impedance(frequency, *(10.0 ** theta)) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    # C from the lowest point, R from the flat part, C2 where the flat part ends
    c0 = -1 / (2 * np.pi * frequency[0] * impedance[0].imag) if impedance[0].imag < 0 else 1e-11
    r0 = max(float(np.min(np.abs(impedance.real[impedance.real > 0]))) if np.any(impedance.real > 0)
             else 1e3, 1.0)
    best = None
    for c2_share in (1e-3, 1e-2, 1e-1):
        start = np.log10([r0, c0, c0 * c2_share])
        found = optimize.least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14,
                                       max_nfev=4000)
        if best is None or found.cost < best.cost:
            best = found
    r, c, c2 = 10.0 ** best.x
    return {"r_ohm": float(r), "c_f": float(c), "c2_f": float(c2),
            "rms": float(np.sqrt(np.mean(best.fun ** 2)))}
