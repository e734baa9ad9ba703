# ---------------------------------------------------------------------------
# xor_delay.py : A-to-output and B-to-output delays of an XOR
# ---------------------------------------------------------------------------
import math

import numpy as np

# ---------------------------------------------------------------------------
# Attribution settings
# ---------------------------------------------------------------------------
HYSTERESIS  = 0.3              # of the waveform's level, so ripple about zero is one edge
MIN_LEVEL   = 0.05             # V differential, below which a waveform does not toggle
WINDOW      = 10e-12           # other input this close to the cause, edge skipped
MAX_DELAY   = 20e-12           # longest input-to-output delay that is attributed
MIN_EDGES   = 8                # attributed edges for each input and its direction

INPUTS      = ("a", "b")
DIRECTIONS  = {+1: "rise", -1: "fall"}


class DelayError(ValueError):
    pass


def _waveform(t, v, name):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise DelayError(f"waveform {name} is not numeric") from None
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise DelayError(f"waveform {name} has {v.size} points against {t.size} time points")
    if t.size < 3:
        raise DelayError(f"waveform {name} has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DelayError(f"waveform {name} holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise DelayError("time does not increase")
    return t, v


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def crossing(t, v, k):
    """Zero crossing between points k and k + 1, on the cubic through the four points about them.

    ngspice leaves about 2 ps between points on an edge, where a straight
    line between two points errs by up to 0.05 ps, so the cubic is used.
    """
    low, high = max(k - 1, 0), min(k + 3, t.size)
    span = t[k + 1] - t[k]
    x = (t[low:high] - t[k]) / span
    shape = np.polyfit(x, v[low:high], high - low - 1)
    left, right = 0.0, 1.0
    rising = v[k + 1] > v[k]
    for _ in range(40):
        middle = (left + right) / 2
        if (np.polyval(shape, middle) < 0) == rising:
            left = middle
        else:
            right = middle
    return t[k] + (left + right) / 2 * span


def edges(t, v, name="v"):
    """Zero crossings of a differential waveform that swing past the hysteresis on both sides.

    Returns the crossing times and their directions (+1 rising, -1 falling).
    Where the waveform crosses zero more than once between the two
    thresholds, the last crossing counts.
    """
    t, v = _waveform(t, v, name)
    level = float(np.percentile(np.abs(v), 95))
    if level < MIN_LEVEL:
        raise DelayError(f"waveform {name} does not toggle ({level * 1e3:.1f} mV)")
    threshold = HYSTERESIS * level
    state = np.where(v > threshold, 1, np.where(v < -threshold, -1, 0))
    settled = np.flatnonzero(state)
    changes = np.flatnonzero(state[settled][1:] != state[settled][:-1])
    times, directions = [], []
    for change in changes:
        first, last = settled[change], settled[change + 1]
        segment = v[first:last + 1]
        signs = np.flatnonzero(np.signbit(segment[:-1]) != np.signbit(segment[1:]))
        times.append(crossing(t, v, first + signs[-1]))
        directions.append(int(state[last]))
    return np.array(times), np.array(directions, dtype=int)


# ---------------------------------------------------------------------------
# Attribution
# ---------------------------------------------------------------------------
def edge_delays(t, a, b, out, window=WINDOW, max_delay=MAX_DELAY):
    """Each output edge attributed to the input that switched last before it.

    Returns the delays in seconds by input and by the direction of that
    input's edge, with the counts of output edges skipped because the other
    input switched within window of the cause (close) and of output edges
    with no input edge within max_delay before them (unexplained). Output
    edges in the first max_delay of the waveform are left out, since their
    cause may lie before it.

    The split is by input direction, not output direction, because in a
    Hogge detector each input moves its XOR's output one way only (ddel
    opens a prop pulse and q closes it).
    """
    inputs = {"a": edges(t, a, "a"), "b": edges(t, b, "b")}
    out_times, _ = edges(t, out, "out")
    start = float(np.asarray(t, dtype=float)[0])
    found = {(name, direction): [] for name in INPUTS for direction in DIRECTIONS.values()}
    close = unexplained = 0
    for time in out_times:
        if time < start + max_delay:
            continue
        last = {}
        for name, (times, directions) in inputs.items():
            before = np.flatnonzero(times < time)
            last[name] = (times[before[-1]], directions[before[-1]]) if before.size else (-math.inf, 0)
        cause = max(INPUTS, key=lambda name: last[name][0])
        cause_time, cause_direction = last[cause]
        if not time - cause_time <= max_delay:
            unexplained += 1
            continue
        other = inputs["b" if cause == "a" else "a"][0]
        if np.any(np.abs(other - cause_time) < window):
            close += 1
            continue
        found[(cause, DIRECTIONS[cause_direction])].append(float(time - cause_time))
    return {"delays": found, "close": close, "unexplained": unexplained}


def pool(records):
    """Edge delays of several runs of the same XOR, taken together."""
    records = list(records)
    if not records:
        raise DelayError("no runs to pool")
    pooled = {"delays": {key: [] for key in records[0]["delays"]}, "close": 0, "unexplained": 0}
    for record in records:
        for key, delays in record["delays"].items():
            pooled["delays"][key] += list(delays)
        pooled["close"] += record["close"]
        pooled["unexplained"] += record["unexplained"]
    return pooled


def summary(record, min_edges=MIN_EDGES):
    """Mean delays in ps: each input over its rising and falling edges, then both, and A less B.

    Too few attributed edges of any input and direction, or any output
    edge that no input explains, fails.
    """
    if record["unexplained"]:
        raise DelayError(f"{record['unexplained']} output edges follow no input edge within "
                         f"{MAX_DELAY * 1e12:.0f} ps")
    result = {"close": record["close"]}
    for name in INPUTS:
        means = []
        for direction in DIRECTIONS.values():
            delays = record["delays"].get((name, direction), [])
            if len(delays) < min_edges:
                raise DelayError(f"{len(delays)} output edges attributed to {direction} edges of input "
                                 f"{name.upper()}, {min_edges} needed")
            mean = float(np.mean(delays)) * 1e12
            result[f"{name}_{direction}_ps"] = mean
            result[f"{name}_{direction}_edges"] = len(delays)
            means.append(mean)
        result[f"{name}_ps"] = sum(means) / len(means)
    result["ab_ps"] = result["a_ps"] - result["b_ps"]
    return result
