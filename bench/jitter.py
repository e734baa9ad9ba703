# ---------------------------------------------------------------------------
# jitter.py : loop figures, model eye edges and error-rate estimate
# ---------------------------------------------------------------------------
import math

import numpy as np
from scipy import special

TARGET_BER = 1e-12
DENSITY    = 0.5           # transitions a bit, PRBS7


class JitterError(ValueError):
    pass


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise JitterError(f"{name} must be positive and finite, got {value!r}")
    return value


# ---------------------------------------------------------------------------
# Type-2 loop
# ---------------------------------------------------------------------------
def loop(kpd_a_per_rad, kvco_hz_per_v, r_ohm, c_f):
    """Natural frequency and damping of the charge-pump loop with a series RC filter."""
    kpd = _positive(kpd_a_per_rad, "K_PD")
    kvco = _positive(kvco_hz_per_v, "K_VCO")
    r = _positive(r_ohm, "R")
    c = _positive(c_f, "C")
    wn = math.sqrt(kpd * 2 * math.pi * kvco / c)
    return {"fn_hz": wn / (2 * math.pi), "zeta": r * c * wn / 2}


def error_multiplier(f_hz, fn_hz, zeta):
    """1 / |1 - H| of a type-2 loop, the jitter amplification of the eye margin."""
    f = _positive(f_hz, "frequency")
    fn = _positive(fn_hz, "natural frequency")
    zeta = _positive(zeta, "damping")
    x = f / fn
    return abs(complex(1 - x * x, 2 * zeta * x)) / (x * x)


# ---------------------------------------------------------------------------
# Eye edges
# ---------------------------------------------------------------------------
def bit_start(t, v, ui, sent, t_from, phases=16):
    """Start of the UI that carries sent[0], by sign agreement at the best phase.

    The start is placed half a UI before the best sampling phase, so the
    mean crossing lies within half a UI of it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    signs = np.where(np.asarray(sent) == 1, 1.0, -1.0)
    best, best_score = None, -1.0
    longest = int((t[-1] - t_from) / ui) - signs.size
    for shift in range(max(longest, 0) + 1):
        for step in range(phases):
            times = t_from + (shift + np.arange(signs.size) + step / phases) * ui
            score = float(np.mean(np.sign(np.interp(times, t, v)) == signs))
            if score > best_score:
                best, best_score = (shift, step), score
    if best is None or best_score < 0.9:
        raise JitterError(f"the wave does not carry the sent bits (best agreement {best_score:.2f})")
    shift, step = best
    return t_from + (shift + step / phases - 0.5) * ui


def eye_edges(t, v, ui, sent, t_start, bits, points=256):
    """Edges of the open eye of v in UI, relative to the middle between mean crossings.

    The bits sent[0:bits] sit in the UIs that start at t_start, one each,
    within half a UI, and v is positive for a one. Every UI is classified by
    its sent bit, so a bit on the wrong side closes the eye. Returns
    dict(left, right, height, width), left < 0 < right when the middle is open.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    ui = _positive(ui, "ui")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise JitterError("time and wave must be one-dimensional, of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise JitterError("the wave holds a non-finite value or its time does not increase")
    sent = np.asarray(sent)
    if sent.ndim != 1 or bits < 16 or sent.size < bits or np.any((sent != 0) & (sent != 1)):
        raise JitterError(f"need {max(bits, 16)} sent bits of 0 and 1")
    ones = sent[:bits] == 1
    if ones.all() or not ones.any():
        raise JitterError("the bits hold only one value")
    if t_start < t[0] or t_start + bits * ui > t[-1]:
        raise JitterError("the bits do not fit in the wave")

    # mean crossing, signed within half a UI of the UI starts
    inside = (t >= t_start) & (t <= t_start + bits * ui)
    tt, vv = t[inside], v[inside]
    high = vv > 0
    index = np.nonzero(high[1:] != high[:-1])[0]
    if index.size == 0:
        raise JitterError("the wave never crosses zero")
    times = tt[index] - vv[index] * (tt[index + 1] - tt[index]) / (vv[index + 1] - vv[index])
    angle = 2 * np.pi * (times - t_start) / ui
    crossing = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) * ui

    # fold about the middles
    offsets = (np.arange(points) + 0.5) / points - 0.5
    middles = t_start + crossing + (np.arange(bits) + 0.5) * ui
    grid = middles[:, None] + offsets[None, :] * ui
    if grid.min() < t[0] or grid.max() > t[-1]:
        raise JitterError("the folded eye runs past the wave")
    traces = np.interp(grid, t, v)
    opening = traces[ones].min(axis=0) - traces[~ones].max(axis=0)

    # open run around the best phase
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return {"left": 0.0, "right": 0.0, "height": float(opening[best]), "width": 0.0}
    low = best
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high_end = best
    while high_end < points - 1 and opening[high_end + 1] > 0:
        high_end += 1
    left = offsets[low] - 0.5 / points
    right = offsets[high_end] + 0.5 / points
    return {"left": float(left), "right": float(right), "height": float(opening[best]),
            "width": float(right - left)}


# ---------------------------------------------------------------------------
# Error rate over whole jitter periods
# ---------------------------------------------------------------------------
def whole_periods(t, values, period):
    """The samples within the largest whole number of periods from the first one."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    period = _positive(period, "period")
    if t.ndim != 1 or t.shape != values.shape or t.size < 2:
        raise JitterError("times and values must be one-dimensional, of equal length")
    count = math.floor((t[-1] - t[0]) / period + 1e-9)
    if count < 1:
        raise JitterError(f"the trace spans {(t[-1] - t[0]) / period:.2f} jitter periods, not one")
    keep = t < t[0] + count * period - 1e-15
    return t[keep], values[keep], count


def ber(error_ui, left_ui, right_ui, sigma_ui, density=DENSITY):
    """Mean error rate of a sampler at error_ui from the eye middle, Gaussian jitter sigma_ui."""
    error = np.asarray(error_ui, dtype=float)
    if error.ndim != 1 or error.size == 0 or not np.all(np.isfinite(error)):
        raise JitterError("the phase errors must be a non-empty list of numbers")
    sigma = _positive(sigma_ui, "sigma")
    if not left_ui <= right_ui:
        raise JitterError(f"eye edges {left_ui} and {right_ui} are not in order")
    tail = lambda distance: 0.5 * special.erfc(distance / (sigma * math.sqrt(2)))
    rate = density * (tail(right_ui - error) + tail(error - left_ui))
    return float(np.mean(np.minimum(rate, 0.5)))


def tolerance(error_ui, amplitude_uipp, left_ui, right_ui, sigma_ui, target=TARGET_BER):
    """Largest sinusoidal amplitude whose estimated error rate stays at or below target.

    error_ui is the tracking error over whole jitter periods of a run at
    amplitude_uipp. Its mean is the static part, and the rest is scaled with
    the amplitude, which holds while the detector stays in its linear range.
    """
    error = np.asarray(error_ui, dtype=float)
    amplitude = _positive(amplitude_uipp, "run amplitude")
    static = float(np.mean(error))
    moving = error - static
    rate = lambda a: ber(static + moving * a / amplitude, left_ui, right_ui, sigma_ui)
    if rate(0.0) > target:
        return 0.0
    low, high = 0.0, amplitude
    while rate(high) <= target:
        low, high = high, 2 * high
        if high > 1e3:
            raise JitterError("the error rate never rises with amplitude")
    for _ in range(60):
        mid = (low + high) / 2
        low, high = (mid, high) if rate(mid) <= target else (low, mid)
    return low


# ---------------------------------------------------------------------------
# Search over model runs
# ---------------------------------------------------------------------------
def search_tolerance(trial, start_uipp, runs=2, step_down=0.5, lowest_uipp=0.05, highest_uipp=4.0,
                     most_trials=8):
    """Tolerance from model runs at a few amplitudes, where a lost lock fails its amplitude.

    trial(amplitude) gives the tolerance estimated from a run at that
    amplitude, or None when the loop did not lock or lost lock under it.
    The next run is at the last estimate, or step_down times lower after a
    lost lock. The result is the least estimate, and it stays below every
    amplitude that lost lock: the largest amplitude that held takes its place
    otherwise. Returns (tolerance, [(amplitude, estimate or None), ...]).
    """
    amplitude = _positive(start_uipp, "start amplitude")
    if not 0 < step_down < 1:
        raise JitterError(f"step_down must lie between 0 and 1, got {step_down!r}")
    lost, estimates, history = math.inf, [], []
    largest_held = lambda: max([a for a, value in history if value is not None and a < lost], default=0.0)
    while len(estimates) < runs and len(history) < most_trials:
        found = trial(amplitude)
        history.append((amplitude, found))
        if found is None:
            lost = min(lost, amplitude)
            amplitude *= step_down
            if amplitude < lowest_uipp:
                break
            continue
        if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) \
                or found < 0:
            raise JitterError(f"a run at {amplitude:.3g} UIpp gave the estimate {found!r}")
        estimates.append(float(found))
        amplitude = min(max(found, lowest_uipp), highest_uipp)
        if amplitude >= lost:
            amplitude = (largest_held() + lost) / 2
    if not estimates:
        return 0.0, history
    tolerance = min(estimates)
    if tolerance >= lost:
        tolerance = largest_held()
    return tolerance, history
