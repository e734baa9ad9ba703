#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sig_det.py : signal detector thresholds on an amplitude ramp
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import fit  # noqa: E402
import measure  # noqa: E402
import runcache  # noqa: E402
import spice  # noqa: E402
from spice import UI  # noqa: E402

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
SOURCE_R     = 100.0        # ohm per side, the CTLE load resistor
WIRE_C       = 5e-15        # the CTLE output wire estimate of rx_frontend
CM_DROP      = 0.07         # CTLE output common mode below vcc
LOGIC_C      = 20e-15       # rx_frontend's wire to the synchroniser
EDGE         = 25e-12       # 0 to 100 %, as the bench driver
START        = 4e-9         # no input, then the low level, while the bias settles
RAMP         = 60e-9        # each way, about 1 mVppd/ns
HOLD         = 4e-9
TAIL         = 2e-9
LOW_PPD      = 0.015        # V peak-to-peak differential at the ends of the ramp
PEAK_PPD     = 0.075        # and at its top
CAP_HZ       = 8e9
TIME_STEP    = 1e-12
MAX_STEP     = 4e-12
SPAN_UI      = 32           # slots either side of a crossing for the envelope fit

# Margins against the model's no-input noise and the smallest data swing
WINDOW_UI    = 128          # model/sig_det.sv's window
K_SIGMA      = 7.0          # two-sided 2.6e-12 a sample
LANE_PARAMS  = ROOT / "model" / "lane_params.sv"


class SigDetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def envelope(t, v, ui, t_start=None, t_stop=None):
    """Peak-to-peak of v in each whole UI slot, as twice its largest magnitude there.

    Returns the slot centres and the values. A differential NRZ signal
    reaches +A or -A in every settled bit, so this follows 2A bit by bit.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SigDetError("a waveform needs equal, one-dimensional time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SigDetError("the waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise SigDetError("time does not increase")
    if not (math.isfinite(ui) and ui > 0):
        raise SigDetError(f"bad unit interval {ui!r}")
    first = t[0] if t_start is None else max(t_start, t[0])
    last = t[-1] if t_stop is None else min(t_stop, t[-1])
    slots = int((last - first) // ui)
    if slots < 1:
        raise SigDetError("the waveform is shorter than one UI")
    edges = first + ui * np.arange(slots + 1)
    index = np.searchsorted(t, edges)
    centres, values = [], []
    for slot in range(slots):
        inside = np.abs(v[index[slot]:index[slot + 1]])
        if inside.size == 0:
            raise SigDetError(f"no sample in the UI starting at {edges[slot]:.4e} s")
        centres.append(edges[slot] + ui / 2)
        values.append(2.0 * float(inside.max()))
    return np.array(centres), np.array(values)


def envelope_at(t, v, ui, when, span=SPAN_UI):
    """Peak-to-peak at time when, from a straight line through the slot values within span UI of it."""
    if not math.isfinite(when):
        raise SigDetError(f"bad time {when!r}")
    centres, values = envelope(t, v, ui, when - span * ui, when + span * ui)
    if centres.size < span:
        raise SigDetError(f"only {centres.size} UI of signal around {when:.4e} s, {span} needed")
    slope, offset = np.polyfit(centres, values, 1)
    return float(slope * when + offset)


def sd_edges(t, sd, threshold):
    """Crossings of sd through threshold as (time, +1 rising or -1 falling)."""
    try:
        return measure.crossings(t, sd, threshold)
    except ValueError as error:
        raise SigDetError(f"sd: {error}") from None


def thresholds(t, v, sd, vdd, ui, ramp_start, ramp_top, ramp_end, span=SPAN_UI):
    """Assert and deassert levels (V peak-to-peak) of an up-and-down amplitude ramp.

    sd must be low before the ramp, rise exactly once while the amplitude
    grows, and fall exactly once while it shrinks. Anything else fails,
    because chatter or a missing edge leaves no threshold to report.
    """
    t = np.asarray(t, dtype=float)
    sd = np.asarray(sd, dtype=float)
    if not (ramp_start < ramp_top < ramp_end <= t[-1]):
        raise SigDetError("the ramp times are out of order or beyond the run")
    level = vdd / 2
    before = t <= ramp_start
    if not np.any(before):
        raise SigDetError("no samples before the ramp")
    if np.max(sd[before]) > level:
        raise SigDetError("sd is asserted with no input")
    edges = sd_edges(t, sd, level)
    rising = edges[edges[:, 1] > 0, 0]
    falling = edges[edges[:, 1] < 0, 0]
    if rising.size != 1 or falling.size != 1:
        raise SigDetError(f"sd rose {rising.size} and fell {falling.size} times, once each expected")
    if not ramp_start < rising[0] < ramp_top:
        raise SigDetError(f"sd asserted at {rising[0]:.4e} s, outside the rising ramp")
    if not ramp_top < falling[0] < ramp_end:
        raise SigDetError(f"sd deasserted at {falling[0]:.4e} s, outside the falling ramp")
    up = envelope_at(t, v, ui, rising[0], span)
    down = envelope_at(t, v, ui, falling[0], span)
    if down >= up:
        raise SigDetError(f"deassert level {down * 1e3:.2f} mVppd is not below assert level {up * 1e3:.2f} mVppd")
    return {"assert_v": up, "deassert_v": down, "assert_s": float(rising[0]), "deassert_s": float(falling[0])}


def read_capacitance(path):
    """Input capacitance per side in F from the 'cin' line of the AC run's log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SigDetError(f"{path} is missing")
    values = []
    for line in path.read_text(errors="replace").splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 2 and fields[0].lower() == "cin":
            try:
                values.append(float(fields[1]))
            except ValueError:
                raise SigDetError(f"{path}: cin reads {fields[1]!r}") from None
    if len(values) != 1 or not math.isfinite(values[0]) or values[0] <= 0:
        raise SigDetError(f"{path} holds no single positive cin line")
    return values[0]


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------
def model_steps_per_ui(path=LANE_PARAMS):
    found = re.findall(r"\bSTEPS_PER_UI\s*=\s*(\d+)\s*;", pathlib.Path(path).read_text())
    if len(found) != 1 or int(found[0]) < 2:
        raise SigDetError(f"{path} holds no single STEPS_PER_UI")
    return int(found[0])


def model_noise_rms(stage, noise_rms, ui, steps, points=4096):
    """rms of the model's input noise at its CTLE output, through both stages as the model discretises them.

    The model adds noise_rms * sqrt(steps) of white noise to every sample,
    which is noise_rms in the band up to half the bit rate, and runs each
    stage as a bilinear transform at the step rate. The mean of |H|^2 over
    the discrete band is taken at the warped analog frequencies.
    """
    for name in ("gain", "fz_hz", "fp1_hz", "fp2_hz"):
        value = stage.get(name) if isinstance(stage, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SigDetError(f"CTLE stage {name} is {value!r}")
    if not (noise_rms >= 0 and math.isfinite(noise_rms) and ui > 0 and steps >= 2):
        raise SigDetError("bad noise, UI or step count")
    dt = ui / steps
    theta = (np.arange(points) + 0.5) * np.pi / points
    frequency = (2.0 / dt) * np.tan(theta / 2) / (2 * np.pi)
    both = fit.pole_zero_response(frequency, stage["gain"], stage["fz_hz"], stage["fp1_hz"], stage["fp2_hz"]) ** 2
    return noise_rms * math.sqrt(steps) * math.sqrt(float(np.mean(np.abs(both) ** 2)))


def noise_bound(stages, noise_rms, offset_v, ui, steps, k=K_SIGMA):
    """Largest peak-to-peak, over every boost code, that the model's no-input noise and offset reach.

    The bound is 2 (k sigma + |offset| G) at the CTLE output, with G the
    DC gain of the two stages, because the detector rectifies both signs
    and sees a standing offset as amplitude. Returns (volts, code).
    """
    if not stages:
        raise SigDetError("no CTLE stages to bound the noise with")
    worst = None
    for code, stage in sorted(stages.items()):
        sigma = model_noise_rms(stage, noise_rms, ui, steps)
        level = 2.0 * (k * sigma + abs(offset_v) * stage["gain"] ** 2)
        if worst is None or level > worst[0]:
            worst = (level, code)
    return worst


def window_swing(t, v, ui, t_start, count, window=WINDOW_UI):
    """Smallest peak-to-peak of v over windows of window UI that slide by one UI through count UI from t_start."""
    if count < window:
        raise SigDetError(f"{count} UI is shorter than one {window} UI window")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or t_start < t[0] or t_start + count * ui > t[-1] * (1 + 1e-12):
        raise SigDetError("the swing window lies outside the waveform")
    edges = np.searchsorted(t, t_start + ui * np.arange(count + 1))
    highs, lows = [], []
    for slot in range(count):
        inside = v[edges[slot]:edges[slot + 1]]
        if inside.size == 0:
            raise SigDetError(f"no sample in UI {slot} of the swing window")
        highs.append(inside.max())
        lows.append(inside.min())
    highs, lows = np.array(highs), np.array(lows)
    return float(min(highs[first:first + window].max() - lows[first:first + window].min()
                     for first in range(count - window + 1)))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def ramp_times():
    top = START + RAMP
    return START, top, top + HOLD + RAMP


def data_pwl(bits):
    """Unit NRZ pattern, +1 or -1, with its edges centred on the bit boundaries."""
    points = [(0.0, 1.0 if bits[0] else -1.0)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = index * UI
            points += [(edge - EDGE / 2, 1.0 if bits[index - 1] else -1.0),
                       (edge + EDGE / 2, 1.0 if bits[index] else -1.0)]
    return " ".join(f"{time:.5e} {level:g}" for time, level in points)


def deck(header, cells):
    start, top, end = ramp_times()
    stop = end + TAIL
    bits = spice.prbs7(int(stop / UI) + 2)
    # Each side swings by the envelope, so the differential peak-to-peak is
    # four times it. The ramp starts from a low level after a spell of no
    # input, because the detector lags by about a nanosecond near threshold.
    low, high = LOW_PPD / 4, PEAK_PPD / 4
    points = [(0.0, 0.0), (start / 2, 0.0), (start / 2 + EDGE, low), (start, low), (top, high),
              (top + HOLD, high), (end, low), (end + EDGE, 0.0), (stop, 0.0)]
    envelope_points = " ".join(f"{time:.4e} {value:g}" for time, value in points)
    return "\n".join([
        "* remcdr sig_det thresholds, 16 Gb/s PRBS7 with a ramped amplitude",
        f'.include "{header}"',
        f'.include "{cells}"',
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvccd vcc_det 0 {vcc}",
        "vvddd vdd_det 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias en nbias qbias vcc vdd 0 bias",
        "",
        "* CTLE output: PRBS7 times the envelope, about its common mode, through its load resistance",
        f"vdata data 0 pwl({data_pwl(bits)})",
        f"venv env 0 pwl({envelope_points})",
        f"bsrcp srcp 0 v = {{vcc - {CM_DROP}}} + v(env) * v(data)",
        f"bsrcn srcn 0 v = {{vcc - {CM_DROP}}} - v(env) * v(data)",
        "vacp srcp srcp_ac dc 0 ac 0.5",
        "vacn srcn srcn_ac dc 0 ac 0.5 180",
        f"rsrcp srcp_ac in_p {SOURCE_R:g}",
        f"rsrcn srcn_ac in_n {SOURCE_R:g}",
        f"xwp in_p 0 cparasitic C={WIRE_C:g}",
        f"xwn in_n 0 cparasitic C={WIRE_C:g}",
        "vsensep in_p pin_p 0",
        "vsensen in_n pin_n 0",
        "xdut pin_p pin_n sd qbias vcc_det vdd_det 0 sig_det",
        f"xwsd sd 0 cparasitic C={LOGIC_C:g}",
        "",
        f".tran {TIME_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        spice.control(
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            "let vin = v(in_p) - v(in_n)",
            "let icc = -i(vvccd)",
            "let idd = -i(vvddd)",
            "wrdata ramp.txt vin v(sd) icc idd",
            "* input capacitance of one side, differential drive, at no input",
            f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
            f"let cin = imag(i(vsensep) / v(pin_p)) / (2 * pi * {CAP_HZ:g})",
            "print cin"),
        ".end",
        "",
    ])


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def _measure(header, cells, folder, vdd, text):
    folder = pathlib.Path(folder)
    try:
        cpu = spice.run(text, folder, "sig_det", ("ramp.txt",))
    except spice.SpiceError as error:
        raise SigDetError(str(error)) from None
    try:
        wave = measure.read_wrdata(folder / "ramp.txt", ["vin", "v(sd)", "icc", "idd"])
    except ValueError as error:
        raise SigDetError(str(error)) from None
    start, top, end = ramp_times()
    t = wave["time"]
    found = thresholds(t, wave["vin"], wave["v(sd)"], vdd, UI, start, top, end)
    settled = t >= START / 4
    return {
        "assert_v": found["assert_v"],
        "deassert_v": found["deassert_v"],
        "vcc_current_a": float(np.mean(wave["icc"][settled])),
        "vdd_current_a": float(np.mean(wave["idd"][settled])),
        "input_cap_f": read_capacitance(folder / "sig_det.log"),
        "cpu_s": cpu,
    }


def measure_detector(header, cells, folder, vcc, vdd):
    """Thresholds, supply currents and input capacitance of sig_det at the corner of header.

    The run is made once in a sign-off run and read by the other benches
    of the same corner, which count its CPU as their own.
    """
    header, cells, folder = pathlib.Path(header), pathlib.Path(cells), pathlib.Path(folder)
    for path in (header, cells):
        if not path.is_file():
            raise SigDetError(f"{path} is missing")
    text = deck(header, cells)
    digest = lambda: runcache.key("sig_det ramp", text, cells, [header], (vcc, vdd))  # noqa: E731
    return runcache.shared(digest, folder, lambda: _measure(header, cells, folder, vdd, text))


def figures(found):
    return {
        "sd_assert_mvppd": found["assert_v"] * 1e3,
        "sd_deassert_mvppd": found["deassert_v"] * 1e3,
        "sd_hysteresis_mvppd": (found["assert_v"] - found["deassert_v"]) * 1e3,
        "sd_vcc_current_ma": found["vcc_current_a"] * 1e3,
        "sd_vdd_current_ma": found["vdd_current_a"] * 1e3,
        "sd_input_cap_ff": found["input_cap_f"] * 1e15,
    }


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VCC", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SigDetError(f"{', '.join(missing)} not set")
        found = measure_detector(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 pathlib.Path(os.environ["SIGNOFF_DIR"]) / "sig_det",
                                 float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]))
    except (SigDetError, runcache.CacheError, OSError) as error:
        print(f"Error: sig_det bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(found).items():
        print(f"{name} = {value:.4g}")
    print(f"bench_cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
