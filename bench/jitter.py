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


def measured_response(frequency_hz, values):
    """A measured complex response, normalised to its first point, as a function of frequency.

    Magnitude and unwrapped phase are interpolated in log frequency. Below the
    first point the response is taken as flat, and above the last one it is
    not known, so asking for it fails.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise JitterError("the response needs two or more points and one value for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))) or np.any(frequency <= 0) \
            or np.any(np.diff(frequency) <= 0) or np.any(values == 0):
        raise JitterError("the response holds a bad frequency or a value of zero")
    values = values / values[0]
    log_f = np.log(frequency)
    log_magnitude = np.log(np.abs(values))
    phase = np.unwrap(np.angle(values))

    def at(f_hz):
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        if np.any(f > frequency[-1] * (1 + 1e-9)):
            raise JitterError(f"the response is known up to {frequency[-1]:.4g} Hz only")
        x = np.log(np.maximum(f, frequency[0]))
        found = np.exp(np.interp(x, log_f, log_magnitude) + 1j * np.interp(x, log_f, phase))
        return found if np.ndim(f_hz) else complex(found[0])
    return at


def open_loop(f_hz, kpd_a_per_rad, kvco_hz_per_v, r_ohm, c_f, c2_f, response=None):
    """Open-loop gain K_PD Z(s) 2 pi K_VCO / s, Z the series R-C with the shunt c2_f across it.

    response, where given, is the detector's own normalised response, a
    function of frequency.
    """
    kpd = _positive(kpd_a_per_rad, "K_PD")
    kvco = _positive(kvco_hz_per_v, "K_VCO")
    r = _positive(r_ohm, "R")
    c = _positive(c_f, "C")
    c2 = float(c2_f)
    if not math.isfinite(c2) or c2 < 0.0:
        raise JitterError(f"the shunt must be zero or positive, got {c2_f!r}")
    f = np.asarray(f_hz, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0.0):
        raise JitterError("frequencies must be positive and finite")
    s = 2j * np.pi * f
    series = r + 1 / (s * c)
    gain = kpd * series / (1 + s * c2 * series) * 2 * np.pi * kvco / s
    return gain if response is None else gain * response(f)


def loop_multiplier(f_hz, kpd_a_per_rad, kvco_hz_per_v, r_ohm, c_f, c2_f):
    """1 / |1 - H| = |1 + G| of the loop with its shunt, at one frequency."""
    return float(abs(1 + open_loop(f_hz, kpd_a_per_rad, kvco_hz_per_v, r_ohm, c_f, c2_f)))


def phase_margin(kpd_a_per_rad, kvco_hz_per_v, r_ohm, c_f, c2_f, response=None, low_hz=1e3, high_hz=1e10):
    """Unity-gain frequency and phase margin of the loop, the worst where it crosses more than once.

    The crossings are bracketed on a grid of 100 points a decade and found by
    bisection in log frequency.
    """
    gain = lambda f: open_loop(f, kpd_a_per_rad, kvco_hz_per_v, r_ohm, c_f, c2_f, response)
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), int(100 * math.log10(high_hz / low_hz)) + 1)
    above = np.abs(gain(grid)) > 1.0
    if not above[0] or above[-1]:
        raise JitterError(f"the loop gain does not fall through unity between {low_hz:.3g} and {high_hz:.3g} Hz")
    worst = None
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            mid = math.sqrt(low * high)
            low, high = (mid, high) if abs(gain(mid)) > 1.0 else (low, mid)
        crossover = math.sqrt(low * high)
        margin = 180.0 + math.degrees(float(np.angle(gain(crossover))))

        # a lag past -180 degrees comes back wrapped as a lead
        if margin > 180.0:
            margin -= 360.0
        if worst is None or margin < worst["margin_deg"]:
            worst = {"crossover_hz": crossover, "margin_deg": margin}
    return worst


def shunt_pole(r_ohm, c_f, c2_f):
    """Pole of the filter that the shunt adds, in Hz."""
    r = _positive(r_ohm, "R")
    c = _positive(c_f, "C")
    c2 = _positive(c2_f, "shunt")
    return (c + c2) / (2 * math.pi * r * c * c2)


# ---------------------------------------------------------------------------
# Tracking of the sinusoidal jitter
# ---------------------------------------------------------------------------
def sine_fit(t_s, values, f_hz):
    """Least-squares mean + a sin + b cos at f_hz over whole periods.

    Returns dict(amplitude, mean, residual_rms), the amplitude as a peak.
    """
    t = np.asarray(t_s, dtype=float)
    values = np.asarray(values, dtype=float)
    f = _positive(f_hz, "frequency")
    if t.ndim != 1 or t.shape != values.shape or t.size < 8:
        raise JitterError("times and values must be one-dimensional, of equal length, 8 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise JitterError("the times or values hold a non-finite value")
    if (t[-1] - t[0]) * f < 1.0 - 1e-6:
        raise JitterError(f"the samples span {(t[-1] - t[0]) * f:.2f} periods, not one")
    angle = 2 * np.pi * f * t
    basis = np.column_stack([np.ones_like(t), np.sin(angle), np.cos(angle)])
    found, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ found
    return {"amplitude": float(math.hypot(found[1], found[2])), "mean": float(found[0]),
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def tracking_check(amplitude_uipp, error_peak_ui, expected, tolerance=0.2):
    """Multiplier seen in a model run (jitter peak over tracking-error peak) against the loop's.

    Returns dict(measured, expected, error_pct, within).
    """
    amplitude = _positive(amplitude_uipp, "jitter amplitude")
    error = _positive(error_peak_ui, "tracking error")
    expected = _positive(expected, "expected multiplier")
    measured = amplitude / 2 / error
    difference = 100 * (measured - expected) / expected
    return {"measured": measured, "expected": expected, "error_pct": difference,
            "within": abs(difference) <= 100 * tolerance}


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


def eye_edges(t, v, ui, sent, t_start, bits, points=256, margin_v=0.0):
    """Edges of the open eye of v in UI, relative to the middle between mean crossings.

    The bits sent[0:bits] sit in the UIs that start at t_start, one each,
    within half a UI, and v is positive for a one. Every UI is classified by
    its sent bit, so a bit on the wrong side closes the eye. A phase counts
    as open where every one lies above +margin_v and every zero below
    -margin_v. Returns dict(left, right, height, width), left < 0 < right
    when the middle is open, height the full opening at the best phase.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    ui = _positive(ui, "ui")
    if not (math.isfinite(margin_v) and margin_v >= 0.0):
        raise JitterError(f"the threshold margin must be zero or positive, got {margin_v!r}")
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
    lowest_one = traces[ones].min(axis=0)
    highest_zero = traces[~ones].max(axis=0)
    opening = lowest_one - highest_zero
    clearance = np.minimum(lowest_one - margin_v, -margin_v - highest_zero)

    # open run around the best phase
    best = int(np.argmax(clearance))
    height = float(np.max(opening))
    if clearance[best] <= 0:
        return {"left": 0.0, "right": 0.0, "height": height, "width": 0.0}
    low = best
    while low > 0 and clearance[low - 1] > 0:
        low -= 1
    high_end = best
    while high_end < points - 1 and clearance[high_end + 1] > 0:
        high_end += 1
    left = offsets[low] - 0.5 / points
    right = offsets[high_end] + 0.5 / points
    return {"left": float(left), "right": float(right), "height": height, "width": float(right - left)}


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
def capped_tolerance(history):
    """Least estimate of a search, kept below every lost amplitude and within the largest held one.

    history holds (amplitude, estimate or None) for each run, None where lock
    was missed or lost. An estimate at or above a lost amplitude gives way to
    the largest amplitude below it that held, and so does an estimate above
    every amplitude that held, because the model has not shown lock beyond
    it. Returns dict(tolerance, limit, largest_held_uipp, lowest_lost_uipp),
    limit being "estimate", "lost lock" or "largest held".
    """
    estimates = [value for _, value in history if value is not None]
    lost = min([amplitude for amplitude, value in history if value is None], default=math.inf)
    held = [amplitude for amplitude, value in history if value is not None and amplitude < lost]
    largest = max(held, default=0.0)
    result = {"tolerance": 0.0, "limit": "estimate", "largest_held_uipp": largest, "lowest_lost_uipp": lost}
    if not estimates:
        result["limit"] = "lost lock"
        return result
    tolerance = min(estimates)
    if tolerance >= lost:
        result.update(tolerance=largest, limit="lost lock")
    elif tolerance > largest:
        result.update(tolerance=largest, limit="largest held")
    else:
        result["tolerance"] = tolerance
    return result


def probe_capped(limit, probe_uipp, probe_held, row_uipp):
    """capped_tolerance()'s result after the tracking probe, run at probe_uipp.

    A probe that held lock changes nothing. A probe that lost lock at an
    amplitude at or below the row's, while the tolerance still reads at or
    above the row, bounds the tolerance at the probe's amplitude, whatever the
    estimates say; the limit then reads "probe lost lock". Where the tolerance
    already lies below the row, it stands.
    """
    probe = _positive(probe_uipp, "probe amplitude")
    row = _positive(row_uipp, "row amplitude")
    if probe > row:
        raise JitterError(f"the probe ran at {probe:.3g} UIpp, above the row's {row:.3g} UIpp")
    if probe_held or limit["tolerance"] < row:
        return dict(limit)
    return dict(limit, tolerance=min(probe, limit["tolerance"]), limit="probe lost lock")


def search_tolerance(trial, start_uipp, runs=2, step_down=0.5, lowest_uipp=0.05, highest_uipp=4.0,
                     most_trials=8):
    """Tolerance from model runs at a few amplitudes, where a lost lock fails its amplitude.

    trial(amplitude) gives the tolerance estimated from a run at that
    amplitude, or None when the loop did not lock or lost lock under it.
    The next run is at the last estimate, or step_down times lower after a
    lost lock, and never above highest_uipp. The result is capped_tolerance()
    of the runs. Returns (tolerance, [(amplitude, estimate or None), ...]).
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
    return capped_tolerance(history)["tolerance"], history
