# ---------------------------------------------------------------------------
# lockpoint.py : crossings, XOR offset, lock point and flop sampling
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
# Sampling instant from a sliding clock
# ---------------------------------------------------------------------------
SKEW_STEPS_PER_UI = 128


def _decision_table(edges, decided, bits, first_bit, ui, lowest, highest, skew=0.0):
    edges = np.asarray(edges, dtype=float)
    decided = np.asarray(decided)
    bits = np.asarray(bits)
    if edges.ndim != 1 or edges.shape != decided.shape or edges.size < 8:
        raise MeasureError("need at least eight clock edges with a decision each")
    if not np.all(np.isfinite(edges)) or not math.isfinite(first_bit):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    if decided.dtype != bool or bits.ndim != 1 or bits.size < 8 \
            or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("decisions must be booleans and bits a list of 0 and 1")

    # edges whose sampled bit exists for every offset searched
    since = edges - first_bit
    keep = (np.floor((since - highest) / ui) >= 0) & (np.floor((since - lowest) / ui) < bits.size)
    if keep.sum() < 8:
        raise MeasureError(f"only {int(keep.sum())} edges fall on sent bits")
    since, decided = since[keep], decided[keep]

    # candidate offsets midway between the points where an edge changes bit
    phases = np.unique(since % ui)
    turns = np.concatenate([phases + step * ui for step in
                            range(math.floor(lowest / ui) - 1, math.ceil(highest / ui) + 2)])
    turns = np.sort(turns[(turns >= lowest) & (turns <= highest)])
    bounds = np.concatenate([[lowest], turns, [highest]])
    bounds = np.unique(bounds)
    middles = (bounds[:-1] + bounds[1:]) / 2
    late = since[None, :] - middles[:, None]
    index = np.floor(late / ui).astype(int)
    if skew:
        # falling transitions seen skew later than rising ones
        into = late - index * ui
        falling = np.concatenate([[False], (bits[:-1] == 1) & (bits[1:] == 0), [False]])
        if skew > 0:
            index = index - (falling[index] & (into < skew))
        else:
            index = index + (falling[index + 1] & (into >= ui + skew))
    mismatches = np.count_nonzero((bits[index] == 1) != decided[None, :], axis=1)
    return bounds, mismatches, since.size


def _offset_range(ui, lowest, highest):
    lowest = -2 * ui if lowest is None else float(lowest)
    highest = ui if highest is None else float(highest)
    if not (math.isfinite(lowest) and math.isfinite(highest) and highest > lowest):
        raise MeasureError("the offset range is empty")
    return lowest, highest


def decision_errors(edges, decided, bits, first_bit, ui, lowest=None, highest=None):
    """Fewest decisions that differ from the bits sent, over sampling offsets from lowest to highest
    (default -2 ui to ui)."""
    ui = _period(ui)
    lowest, highest = _offset_range(ui, lowest, highest)
    _, mismatches, _ = _decision_table(edges, decided, bits, first_bit, ui, lowest, highest)
    return int(mismatches.min())


def sampling_offset(edges, decided, bits, first_bit, ui, lowest=None, highest=None, error_share=0.02,
                    max_skew=None):
    """Offset a of the flop's sampling instant (edge - a) that best explains its decisions.

    Bit n of bits lies between first_bit + n ui and first_bit + (n + 1) ui.
    Every offset from lowest to highest is tried between the points where an
    edge moves to the next bit, so a slip is located between the two edges
    on either side of it, and bits repeated by the pattern only widen that
    range. A flop with an input offset sees falling data late and rising
    data early, or the reverse, so a skew of the falling boundaries up to
    max_skew (default ui/8) is tried as well, and taken only where it
    explains more decisions than no skew. The offset is then the mean of the
    two boundaries. centre is the clock phase (edge - first_bit, modulo ui)
    that samples mid-bit.
    """
    ui = _period(ui)
    lowest, highest = _offset_range(ui, lowest, highest)
    max_skew = ui / 8 if max_skew is None else float(max_skew)
    if not (math.isfinite(max_skew) and 0 <= max_skew < ui / 2):
        raise MeasureError(f"skew limit {max_skew!r} must lie from 0 to half a unit interval")
    steps = int(round(max_skew / (ui / SKEW_STEPS_PER_UI)))
    skews = sorted((ui / SKEW_STEPS_PER_UI * step for step in range(-steps, steps + 1)), key=abs)
    tables = [(skew, *_decision_table(edges, decided, bits, first_bit, ui, lowest, highest, skew))
              for skew in skews]
    fewest = min(int(mismatches.min()) for _, _, mismatches, _ in tables)
    count = tables[0][3]
    if fewest > max(2, error_share * count):
        raise MeasureError(f"decisions do not follow the sent bits ({fewest} of {count} differ)")
    least = min(abs(skew) for skew, _, mismatches, _ in tables if mismatches.min() == fewest)

    # Runs of equally good offsets. A clock-like pattern repeats them every
    # two bits, which leaves the phase modulo ui the same, and a metastable
    # decision at a slip can split one run into neighbours a few steps apart.
    inside = []
    for skew, bounds, mismatches, _ in tables:
        if abs(skew) != least:
            continue
        best = np.flatnonzero(mismatches == fewest)
        runs = np.split(best, np.flatnonzero(np.diff(best) != 1) + 1) if best.size else []
        inside += [(bounds[run[0]] + skew / 2, bounds[run[-1] + 1] + skew / 2, skew) for run in runs
                   if run[0] > 0 and run[-1] < mismatches.size - 1]
    if not inside:
        raise MeasureError("the best sampling offset lies at the edge of the range searched")
    low, high, skew = inside[0]
    for other_low, other_high, _ in inside[1:]:
        shift = round(((other_low + other_high) - (low + high)) / 2 / ui) * ui
        other_low, other_high = other_low - shift, other_high - shift
        if max(other_high, high) - min(other_low, low) > ui / 16:
            raise MeasureError("two sampling offsets a fraction of a UI apart explain the decisions equally well")
        low, high = min(low, other_low), max(high, other_high)
    offset = (low + high) / 2
    return {"offset": offset, "centre": (offset + ui / 2) % ui, "uncertainty": high - low,
            "errors": fewest, "edges": count, "skew": skew}
