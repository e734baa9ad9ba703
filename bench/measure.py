# ------------------------------------------------------------------------
# measure.py : waveform, bit and energy measurements for lane runs
# ------------------------------------------------------------------------
import math
import os
import warnings

import numpy as np

from spice import prbs7  # noqa: F401

BRANCHES = 8


# ------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------
def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if t.size < 2:
        raise ValueError(f"waveform {name} has fewer than two points")
    if v.size != t.size:
        raise ValueError(f"{name} has {v.size} points against {t.size} time points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError(f"waveform {name} holds a non-finite value")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _bits(values, name):
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{name} is text, not a bit list")
    try:
        bits = np.asarray(values)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a bit list") from None
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty bit list")
    if bits.dtype == bool:
        return bits.astype(np.int8)
    if not np.issubdtype(bits.dtype, np.integer):
        raise ValueError(f"{name} holds values that are not integer bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


def _window_mean(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    points = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(points, t, y)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return area / (t_stop - t_start)


def _check_window(t, t_start, t_stop):
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"window end {t_stop!r} is not after its start {t_start!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the waveform "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return t_start, t_stop


# ------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------
def _find_bad_row(path, skip, width):
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            row = line.split()
            if number <= skip or not row:
                continue
            if len(row) != width:
                raise ValueError(f"{path} line {number}: {len(row)} values for {width} columns")
            for token in row:
                try:
                    float(token)
                except ValueError:
                    raise ValueError(f"{path} line {number}: {token!r} is not a number") from None


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ValueError(f"waveform file {path} does not exist")
    header, skip = [], 0
    with open(path) as handle:
        for skip, line in enumerate(handle, start=1):
            header = line.split()
            if header:
                break
    if not header:
        raise ValueError(f"waveform file {path} is empty")
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time "
                         "(wr_singlescale and wr_vecnames must be set)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in header")
    for name in header:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: header holds a number ({name}), not names")

    # fast parse, then a line scan for the message when it fails
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=skip, ndmin=2, comments=None, dtype=float)
    except ValueError:
        _find_bad_row(path, skip, len(header))
        raise
    if table.shape[0] < 2:
        raise ValueError(f"{path} holds fewer than two rows of data")
    if table.shape[1] != len(header):
        _find_bad_row(path, skip, len(header))
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a non-finite value")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0.0):
        row = int(np.argmax(steps <= 0.0)) + 2
        raise ValueError(f"{path} data row {row}: time does not increase")

    columns = {name: table[:, index].copy() for index, name in enumerate(header)}
    columns["time"] = columns.pop(header[0])
    for name in names or ():
        if name not in columns:
            raise ValueError(f"{path} has no column {name!r} "
                             f"(columns: {' '.join(header)})")
    return columns


# ------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------
def crossings(t, v, threshold=0.0):
    """Rows of (time, direction): +1 rising, -1 falling, linearly interpolated."""
    t, v = _waveform(t, v)
    threshold = _finite(threshold, "threshold")
    high = v > threshold
    index = np.nonzero(high[1:] != high[:-1])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    direction = np.where(high[index + 1], 1.0, -1.0)
    return np.column_stack((times, direction)).reshape(-1, 2)


def sample(t, v, times):
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and not np.all(np.isfinite(times)):
        raise ValueError("sample times hold a non-finite value")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample time outside the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(times, t, v)


def _circular_mean(phases, period):
    angle = 2.0 * np.pi * np.asarray(phases) / period
    x, y = np.mean(np.cos(angle)), np.mean(np.sin(angle))
    if math.hypot(x, y) < 1e-9:
        raise ValueError("crossing phases are spread evenly, so they have no mean")
    return (math.atan2(y, x) / (2.0 * np.pi) * period) % period


def mean_crossing_phase(t, v, ui, t_ref=0.0, direction=0, threshold=0.0):
    """Circular mean of the crossings of v, modulo ui and relative to t_ref.
    direction +1 or -1 keeps rising or falling crossings only."""
    ui = _positive(ui, "ui")
    t_ref = _finite(t_ref, "t_ref")
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction!r}")
    edges = crossings(t, v, threshold)
    if direction:
        edges = edges[edges[:, 1] == direction]
    if len(edges) == 0:
        raise ValueError("waveform has no crossings")
    phase = _circular_mean((edges[:, 0] - t_ref) % ui, ui)
    return phase if phase < ui else 0.0


# ------------------------------------------------------------------------
# Parallel outputs
# ------------------------------------------------------------------------
def branch_sample_times(t, clock, branches, threshold, t_start=None):
    """Instants, one a rising clock edge, half a clock period after the median
    phase of the branch transitions. Transitions and instants before t_start
    are left out."""
    t, clock = _waveform(t, clock, "clock")
    t_start = t[0] if t_start is None else _finite(t_start, "t_start")
    if isinstance(branches, dict) or len(branches) == 0:
        raise ValueError("branches must be a non-empty list of waveforms in bit order")
    edges = crossings(t, clock, threshold)
    rising = edges[edges[:, 1] > 0, 0]
    if rising.size < 2:
        raise ValueError(f"clock has {rising.size} rising edges, at least 2 are needed")
    period = float(np.median(np.diff(rising)))

    phases = []
    for index, branch in enumerate(branches):
        _waveform(t, branch, f"branch {index}")
        times = crossings(t, branch, threshold)[:, 0]
        times = times[times >= t_start]
        before = np.searchsorted(rising, times, side="right") - 1
        reference = np.where(before >= 0, rising[np.maximum(before, 0)], rising[0])
        phases.append((times - reference) % period)
    phases = np.concatenate(phases)

    # Transitions that straddle a clock edge would split the median, so the
    # phases are unwrapped around their circular mean first.
    if phases.size:
        centre = _circular_mean(phases, period)
        unwrapped = (phases - centre + 0.5 * period) % period + centre - 0.5 * period
        transition = float(np.median(unwrapped))
    else:
        transition = 0.0

    offset = (transition + 0.5 * period) % period
    instants = rising + offset
    return instants[(instants >= t_start) & (instants <= t[-1])]


def branch_bits(t, clock, branches, threshold, t_start=None):
    """Bits of every branch at the common mid-eye instants of the clock."""
    instants = branch_sample_times(t, clock, branches, threshold, t_start)
    return [[int(value > threshold) for value in sample(t, branch, instants)]
            for branch in branches]


def compare_stream(branches_bits, sent, lead_in=16):
    """Compare s[8k + j] = branch j, slot k with sent[i + latency], one latency
    for all branches, chosen on the first lead_in bits."""
    if isinstance(branches_bits, dict):
        raise ValueError("branch bits must be a list in branch order")
    if len(branches_bits) != BRANCHES:
        raise ValueError(f"{len(branches_bits)} branch outputs given, "
                         f"{BRANCHES} are needed")
    branches = [_bits(bits, f"branch {index}") for index, bits in enumerate(branches_bits)]
    sent = _bits(sent, "sent pattern")
    if isinstance(lead_in, bool) or not isinstance(lead_in, (int, np.integer)) \
            or lead_in < 1:
        raise ValueError(f"lead-in must be a positive integer, got {lead_in!r}")

    slots = min(bits.size for bits in branches)
    stream = np.stack([bits[:slots] for bits in branches], axis=1).reshape(-1)
    if stream.size <= lead_in:
        raise ValueError(f"{stream.size} received bits, no more than the "
                         f"{lead_in}-bit lead-in")
    if sent.size < lead_in:
        raise ValueError(f"sent pattern of {sent.size} bits is shorter than the lead-in")

    # latency
    head = stream[:lead_in]
    shifts = sent.size - lead_in + 1
    mismatches = np.array([np.count_nonzero(sent[shift:shift + lead_in] != head)
                           for shift in range(shifts)])
    latency = int(np.argmin(mismatches))

    # errors after the lead-in
    end = min(stream.size, sent.size - latency)
    compared = end - lead_in
    if compared <= 0:
        raise ValueError(f"no received bit after the lead-in has a sent counterpart "
                         f"(latency {latency})")
    errors = np.count_nonzero(stream[lead_in:end] != sent[lead_in + latency:end + latency])
    return {
        "latency": latency,
        "errors": int(errors),
        "compared": int(compared),
        "order": list(range(BRANCHES)),
        "lead_in_errors": int(mismatches[latency]),
    }


# ------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------
def _traces(t, v, centres, ui, points):
    offsets = -0.5 * ui + np.arange(points) * ui / points
    return offsets, np.interp(np.asarray(centres)[:, None] + offsets[None, :], t, v)


def _opening(traces, ones, threshold=0.0):
    """Inner opening by phase, negative wherever a bit is on the wrong side of the threshold."""
    if ones.all() or not ones.any():
        raise ValueError("eye window holds only one bit value")
    upper = traces[ones].min(axis=0) - threshold
    lower = threshold - traces[~ones].max(axis=0)
    return np.where((upper > 0.0) & (lower > 0.0), upper + lower, np.minimum(upper, lower))


def _best_index(opening, scale):
    best = int(np.argmax(opening))
    level = opening[best] - 1e-9 * scale
    low = best
    while low > 0 and opening[low - 1] >= level:
        low -= 1
    high = best
    while high < opening.size - 1 and opening[high + 1] >= level:
        high += 1
    return (low + high) // 2


def _fold_centre(t, v, t_start, t_stop, ui):
    """Mid-eye phase modulo ui, half a UI from the mean data crossing in the window."""
    edges = crossings(t, v)
    edges = edges[(edges[:, 0] >= t_start) & (edges[:, 0] <= t_stop)]
    if len(edges) == 0:
        raise ValueError("eye window holds no data transition")
    return (_circular_mean(edges[:, 0] % ui, ui) + 0.5 * ui) % ui


def _own_decisions(traces, offsets, scale):
    decision = int(np.argmin(np.abs(offsets)))
    opening = _opening(traces, traces[:, decision] > 0.0)
    return traces[:, _best_index(opening, scale)] > 0.0


def _result(traces, offsets, ones, scale, centres, ui):
    opening = _opening(traces, ones)
    best = _best_index(opening, scale)
    wrong = np.count_nonzero((traces[:, best] > 0.0) != ones)
    best_phase = float((centres[0] + offsets[best]) % ui)
    return {"height": float(opening[best]),
            "width_ui": np.count_nonzero(opening > 0.0) / offsets.size,
            "best_phase": best_phase if best_phase < ui else 0.0,
            "decision_errors": int(wrong),
            "bits": int(traces.shape[0])}


def _check_points(phase_points):
    if isinstance(phase_points, bool) or not isinstance(phase_points, (int, np.integer)) \
            or phase_points < 8:
        raise ValueError(f"phase_points must be an integer of at least 8, got {phase_points!r}")


def eye(t, v, ui, t_start, t_stop, phase_points=64, sent=None):
    """Inner eye of a differential waveform folded over whole UIs.

    height is in the units of v and is taken about zero, width_ui is the
    fraction of the UI with a positive opening, and best_phase is in
    seconds modulo ui. Without sent every UI is classified by its own
    decision, so the eye can never read closed. With sent (v positive for a
    one, bit i starting at i ui) each UI takes the bit sent, within one bit
    of that position, and a bit on the wrong side closes the eye.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    t_start, t_stop = _check_window(t, t_start, t_stop)
    _check_points(phase_points)
    count = (t_stop - t_start) / ui
    if abs(count - round(count)) > 1e-6 or round(count) < 2:
        raise ValueError(f"eye window is {count:.6g} UI, not a whole number of at least 2")
    if sent is not None:
        sent = _bits(sent, "sent pattern")

    # fold between mean crossings
    centre = _fold_centre(t, v, t_start, t_stop, ui)
    first = math.ceil((t_start + 0.5 * ui - centre) / ui - 1e-9)
    last = math.floor((t_stop - 0.5 * ui - centre) / ui + 1e-9)
    centres = centre + np.arange(first, last + 1) * ui
    offsets, traces = _traces(t, v, centres, ui, phase_points)
    scale = float(np.max(np.abs(v)))
    ones = _own_decisions(traces, offsets, scale)

    # classes from the sent pattern
    if sent is not None:
        nominal = np.round(centres / ui - 0.5).astype(int)
        choices = []
        for shift in (0, -1, 1):
            index = nominal + shift
            if index[0] < 0 or index[-1] >= sent.size:
                continue
            choices.append((np.count_nonzero(sent[index] != ones), shift))
        if not choices:
            raise ValueError(f"sent pattern of {sent.size} bits does not cover "
                             f"the {ones.size} UIs of the eye window")
        shift = min(choices)[1]
        ones = sent[nominal + shift] == 1
    return _result(traces, offsets, ones, scale, centres, ui)


def eye_of_bits(t, v, ui, sent, delay, first, count, phase_points=64):
    """Eye folded over exactly the sent bits first to first + count - 1.

    Bit i of sent arrives between delay + i ui and delay + (i + 1) ui within
    half a UI, and is taken about zero (v positive for a one). The fold
    centre comes from the mean crossing, and the bit to UI alignment may
    move by one bit at most, so the folded bits can never slide by a
    pattern period.
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    delay = _finite(delay, "delay")
    _check_points(phase_points)
    sent = _bits(sent, "sent pattern")
    for name, value in (("first", first), ("count", count)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} must be an integer, got {value!r}")
    if first < 1 or count < 2 or first + count + 1 > sent.size:
        raise ValueError(f"bits {first} to {first + count - 1} need a bit either side "
                         f"within the {sent.size} sent bits")

    # fold centre nearest each bit's nominal middle
    span = (delay + first * ui, delay + (first + count) * ui)
    if span[0] - 1.5 * ui < t[0] or span[1] + 1.5 * ui > t[-1]:
        raise ValueError(f"bits {first} to {first + count - 1} lie outside the waveform")
    centre = _fold_centre(t, v, *span, ui)
    nominal = delay + (first + 0.5) * ui
    nudge = (centre - nominal + 0.5 * ui) % ui - 0.5 * ui
    centres = nominal + nudge + np.arange(-1, count + 1) * ui
    offsets, traces = _traces(t, v, centres, ui, phase_points)
    scale = float(np.max(np.abs(v)))
    ones = _own_decisions(traces, offsets, scale)

    # alignment within one bit
    wanted = sent[first:first + count] == 1
    choices = [(np.count_nonzero(ones[1 + shift:1 + shift + count] != wanted), abs(shift), shift)
               for shift in (-1, 0, 1)]
    shift = min(choices)[2]
    keep = slice(1 + shift, 1 + shift + count)
    result = _result(traces[keep], offsets, wanted, scale, centres[keep], ui)
    result["shift"] = int(shift)
    return result


# ------------------------------------------------------------------------
# Detector offset and energy
# ------------------------------------------------------------------------
def xor_offset_ps(mean_prop, mean_ref, amplitude, density, ui_ps):
    """Static phase offset from the mean XOR outputs (amplitude is single-sided)."""
    mean_prop = _finite(mean_prop, "mean_prop")
    mean_ref = _finite(mean_ref, "mean_ref")
    amplitude = _positive(amplitude, "amplitude")
    density = _positive(density, "transition density")
    if density > 1.0:
        raise ValueError(f"transition density {density} exceeds 1")
    ui_ps = _positive(ui_ps, "ui_ps")
    return (mean_prop - mean_ref) / (2.0 * amplitude * density) * ui_ps


def energy_pj_per_bit(t, currents_by_supply, volts_by_supply, bit_rate, t_start, t_stop):
    """Sum of supply power over the window per bit, in pJ.

    Currents are positive when drawn from the supply. A voltage may be a number
    or a waveform on the same time points.
    """
    t = np.asarray(t, dtype=float)
    bit_rate = _positive(bit_rate, "bit_rate")
    if not isinstance(currents_by_supply, dict) or not isinstance(volts_by_supply, dict):
        raise ValueError("currents and voltages must be given by supply name")
    if not currents_by_supply:
        raise ValueError("no supply currents given")
    if set(currents_by_supply) != set(volts_by_supply):
        raise ValueError(f"supplies differ between currents {sorted(currents_by_supply)} "
                         f"and voltages {sorted(volts_by_supply)}")

    power = 0.0
    for supply, current in currents_by_supply.items():
        t, current = _waveform(t, current, f"current of {supply}")
        window = _check_window(t, t_start, t_stop)
        volts = volts_by_supply[supply]
        if np.ndim(volts) == 0:
            volts = np.full_like(t, _positive(volts, f"voltage of {supply}"))
        else:
            t, volts = _waveform(t, volts, f"voltage of {supply}")
            if np.any(volts <= 0.0):
                raise ValueError(f"voltage of {supply} is not positive")
        mean_current = _window_mean(t, current, *window)
        if mean_current < 0.0:
            raise ValueError(f"supply {supply} draws {mean_current:.4g} A on average, "
                             "but current drawn from a supply must be positive")
        power += _window_mean(t, volts * current, *window)
    return power / bit_rate * 1e12
