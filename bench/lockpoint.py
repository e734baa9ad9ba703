# ---------------------------------------------------------------------------
# lockpoint.py : crossing, XOR offset, lock point and flop window
# ---------------------------------------------------------------------------
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 3:
        raise MeasureError("waveform has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _period(ui):
    if not (isinstance(ui, (int, float)) and math.isfinite(ui) and ui > 0):
        raise MeasureError(f"unit interval {ui!r} is not a positive number")
    return float(ui)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def crossings(t, v, edge=0):
    """Zero crossings by linear interpolation; edge +1 rising, -1 falling, 0 both."""
    t, v = _waveform(t, v)
    above = v > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    rising = above[index + 1]
    if edge > 0:
        index = index[rising]
    elif edge < 0:
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    return t[index] - v0 * (t[index + 1] - t[index]) / (v1 - v0)


def circular_mean(times, ui, min_resultant=0.5):
    """Mean of times modulo ui, in [0, ui)."""
    ui = _period(ui)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no crossings to average")
    if not np.all(np.isfinite(times)):
        raise MeasureError("crossing time is not finite")
    angle = 2 * np.pi * times / ui
    resultant = np.hypot(np.mean(np.cos(angle)), np.mean(np.sin(angle)))
    if resultant < min_resultant:
        raise MeasureError(f"crossings are spread over the UI (resultant {resultant:.2f})")
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return (mean / (2 * np.pi) * ui) % ui


def mean_crossing(t, v, ui, edge=0, min_count=4):
    """Mean crossing phase of a differential waveform, modulo ui."""
    found = crossings(t, v, edge)
    if found.size < min_count:
        raise MeasureError(f"{found.size} crossings found, {min_count} needed")
    return circular_mean(found, ui)


# ---------------------------------------------------------------------------
# XOR offset
# ---------------------------------------------------------------------------
def xor_offset_ps(mean_prop, mean_ref, amplitude, density, ui_ps):
    """Prop pulse width less ref pulse width, per transition, in ps."""
    for name, value in (("mean_prop", mean_prop), ("mean_ref", mean_ref),
                        ("amplitude", amplitude), ("density", density), ("ui_ps", ui_ps)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise MeasureError(f"{name} is not a finite number")
    if amplitude <= 0:
        raise MeasureError("XOR amplitude must be positive")
    if not 0 < density <= 1:
        raise MeasureError("transition density must lie in (0, 1]")
    if ui_ps <= 0:
        raise MeasureError("UI must be positive")
    return (mean_prop - mean_ref) / (2 * amplitude * density) * ui_ps


# ---------------------------------------------------------------------------
# Lock point
# ---------------------------------------------------------------------------
def zero_crossing(phases, values, ui, slope=1):
    """Phase where values cross zero with the given slope sign, modulo ui.

    The points are taken in phase order around the circle, so a pair on either
    side of the wrap is interpolated as well. Where several crossings have the
    wanted slope, the one between the closest pair of points is returned.
    """
    ui = _period(ui)
    if slope not in (1, -1):
        raise MeasureError("slope must be +1 or -1")
    phases = np.asarray(phases, dtype=float) % ui
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2:
        raise MeasureError("need at least two points of equal count")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("a point is not finite")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    best = None
    count = phases.size
    for i in range(count):
        j = (i + 1) % count
        p0, p1 = phases[i], phases[j] + (ui if j <= i else 0.0)
        v0, v1 = values[i], values[j]
        if p1 - p0 <= 0:
            continue
        if slope * v0 <= 0 < slope * v1:
            crossing = p0 + (0 - v0) * (p1 - p0) / (v1 - v0)
            if best is None or p1 - p0 < best[0]:
                best = (p1 - p0, crossing % ui)
    if best is None:
        raise MeasureError("no zero crossing with the stable slope")
    return best[1]


# ---------------------------------------------------------------------------
# Flop window
# ---------------------------------------------------------------------------
def passing_window(phases, errors, ui):
    """Centre and width of the widest error-free run of phases, modulo ui.

    Each edge of the window is put midway between its last passing phase and
    the first failing one.
    """
    ui = _period(ui)
    phases = np.asarray(phases, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if phases.shape != errors.shape or phases.size < 3:
        raise MeasureError("need at least three phases with an error count each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(errors))):
        raise MeasureError("a phase or error count is not finite")
    if np.any(errors < 0):
        raise MeasureError("negative error count")
    phases = phases % ui
    order = np.argsort(phases)
    phases, errors = phases[order], errors[order]
    failing = errors > 0
    if not failing.any():
        raise MeasureError("no failing phase, so the window has no edge")
    if failing.all():
        raise MeasureError("every phase fails")
    count = phases.size
    start = int(np.nonzero(failing)[0][0])
    best = None
    i = 0
    while i < count:
        k = (start + i) % count
        if failing[k]:
            i += 1
            continue
        first = i
        while i < count and not failing[(start + i) % count]:
            i += 1
        last = i - 1
        before = (start + first - 1) % count
        after = (start + i) % count
        low_pass = phases[(start + first) % count]
        high_pass = phases[(start + last) % count]
        low_fail = phases[before]
        high_fail = phases[after]
        low_edge = low_pass - ((low_pass - low_fail) % ui) / 2
        high_edge = high_pass + ((high_fail - high_pass) % ui) / 2
        width = (high_edge - low_edge) % ui
        if width == 0:
            width = ui
        if best is None or width > best[1]:
            best = ((low_edge + width / 2) % ui, width)
    return {"centre": best[0], "width": best[1]}
