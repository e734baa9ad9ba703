#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frontend.py : CTLE boost choice on the long channel
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import spice  # noqa: E402
import thermal  # noqa: E402
from spice import COUPLING_C, DRIVER_R, FAR_PAD_C  # noqa: E402

LEVEL = ROOT / "netlist" / "rx_frontend.spice"

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------
CODES        = range(8)
BAND_LOW     = 1e6         # Hz, flat part of the channel and front end
BAND_HIGH    = 8e9         # Hz, Nyquist at 16 Gb/s
POINTS       = 50          # per decade
TIE_DB       = 1e-3        # spreads closer than this count as equal
LATCH_LOAD_C = 20e-15      # two cml_latch data inputs, each side
WIRE_C       = 8e-15


class FrontendError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------
def spread_db(frequency, magnitude, low=BAND_LOW, high=BAND_HIGH):
    """Peak-to-peak deviation of |H| in dB from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise FrontendError("frequency and magnitude must be one-dimensional and of equal length")
    if frequency.size < 2:
        raise FrontendError("a response needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise FrontendError("a response holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise FrontendError("frequency does not increase")
    if np.any(magnitude <= 0):
        raise FrontendError("a response holds a magnitude of zero or below")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise FrontendError(f"response covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                            f"not {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    level = 20 * np.log10(magnitude[inside])
    return float(level.max() - level.min())


def pick_flattest(responses):
    """Code with the least spread; a tie goes to the higher code. Returns (code, {code: spread})."""
    if not responses:
        raise FrontendError("no responses to choose from")
    table = {}
    for code, (frequency, magnitude) in responses.items():
        if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or code < 0:
            raise FrontendError(f"boost code {code!r} is not a non-negative integer")
        table[int(code)] = spread_db(frequency, magnitude)
    least = min(table.values())
    code = max(code for code, spread in table.items() if spread <= least + TIE_DB)
    return code, table


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def deck(header, cells_netlist, channel_netlist, code, output):
    bits = [f"vboost{bit} boost{bit} 0 {{vdd}}" if code >> bit & 1 else f"vboost{bit} boost{bit} 0 0"
            for bit in range(3)]
    return "\n".join([
        f"* remcdr front-end response, long channel, boost code {code}",
        f'.include "{header}"',
        f'.include "{cells_netlist}"',
        f'.include "{LEVEL}"',
        f'.include "{channel_netlist}"',
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *bits,
        "",
        "* bench driver, AC coupled, far-end pads",
        "vdrvp drv_p 0 dc 0 ac 0.5",
        "vdrvn drv_n 0 dc 0 ac 0.5 180",
        f"rdrvp drv_p tx_p {DRIVER_R}",
        f"rdrvn drv_n tx_n {DRIVER_R}",
        f"cpadp tx_p 0 {FAR_PAD_C}",
        f"cpadn tx_n 0 {FAR_PAD_C}",
        f"ccplp tx_p ch_p {COUPLING_C}",
        f"ccpln tx_n ch_n {COUPLING_C}",
        "xchannel ch_p ch_n pad_p pad_n 0 channel_long",
        "",
        "* receiver, loaded as by pd_core",
        "xbias en nbias qbias vcc vdd 0 bias",
        "xfront pad_p pad_n data_p data_n ctle_p ctle_n boost0 boost1 boost2 qbias vcc vdd 0 rx_frontend",
        f"cloadp data_p 0 {LATCH_LOAD_C}",
        f"cloadn data_n 0 {LATCH_LOAD_C}",
        f"xwp data_p 0 cparasitic C={WIRE_C}",
        f"xwn data_n 0 cparasitic C={WIRE_C}",
        "",
        spice.control(
            "set wr_singlescale",
            f"ac dec {POINTS} {BAND_LOW:.6g} {BAND_HIGH:.6g}",
            "let gain = mag(v(ctle_p) - v(ctle_n))",
            f"wrdata {output} gain"),
        ".end",
        "",
    ])


def read_response(path):
    """Frequency and magnitude columns of a wrdata file; anything else fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FrontendError(f"response file {path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FrontendError(f"{path} line {number}: expected frequency and gain, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FrontendError(f"{path} line {number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise FrontendError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FrontendError(f"{path} holds a non-finite value")
    return data[:, 0], data[:, 1]


def run(deck_text, workdir, name, output):
    try:
        spice.run(deck_text, workdir, name, (output,))
    except spice.SpiceError as error:
        raise FrontendError(str(error)) from None


def choose_boost(header, cells_netlist, channel_netlist, workdir):
    """Flattest channel plus CTLE response at ctle_p/ctle_n to 8 GHz, one AC run a code."""
    code, table, _ = boost_with_rises(header, cells_netlist, channel_netlist, workdir)
    return code, table


def boost_with_rises(header, cells_netlist, channel_netlist, workdir):
    """As choose_boost, with the HBT temperature rises of the chosen code by instance."""
    workdir = pathlib.Path(workdir).resolve()
    header, cells_netlist, channel_netlist = (pathlib.Path(path).resolve()
                                              for path in (header, cells_netlist, channel_netlist))
    for path in (header, cells_netlist, channel_netlist, LEVEL):
        if not path.is_file():
            raise FrontendError(f"{path} is missing")

    # The self-heated operating point of this deck fails at slow_cold_high
    # and pass_fast, so the HBTs run with selft=0 and the rise of each device
    # from the electrothermal fixed point. Each code starts from the rises of
    # the code before.
    responses, rises, rise = {}, {}, None
    for code in CODES:
        name = f"boost{code}"
        output = workdir / f"{name}.txt"
        text = deck(header, cells_netlist, channel_netlist, code, output.name)
        try:
            rise = thermal.rises(text, workdir, start=rise, name=f"{name}_thermal")
            text = thermal.apply(text, workdir, rise)
        except thermal.ThermalError as error:
            raise FrontendError(f"boost code {code}: {error}") from None
        run(text, workdir, name, output.name)
        responses[code] = read_response(output)
        rises[code] = rise
    code, table = pick_flattest(responses)
    return code, table, rises[code]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="choose the CTLE boost code on a channel")
    parser.add_argument("--header", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--channel", default=str(ROOT / "build" / "channel" / "long.spice"))
    parser.add_argument("--workdir", required=True)
    options = parser.parse_args(argv)
    try:
        code, table, rise = boost_with_rises(options.header, options.cells, options.channel, options.workdir)
    except FrontendError as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    for row_code, spread in sorted(table.items()):
        print(f"boost code {row_code}: {spread:.2f} dB spread to 8 GHz")
    print(f"boost_code = {code}")
    if rise:
        print(f"hbt_rise_max_k = {max(rise.values()):.2f}")
    print(f"ngspice_cpu_s = {spice.cpu_total():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
