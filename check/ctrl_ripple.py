#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ctrl_ripple.py : ripple on ctrl from the detector pulses in lock
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import spice  # noqa: E402

UI          = spice.UI
PERIODS     = 2              # PRBS7 periods after the settling time
SETTLE_S    = 2e-9
EDGE_S      = 12e-12         # XOR output edges
XOR_SWING   = 0.25           # V differential, fully switched
XOR_DROP    = 0.15           # prop and ref sit at the data level
SOURCE_R    = 72.0           # an XOR load resistor
OUT_LOAD    = 30e-15
MAX_STEP    = 2e-12

# band, ctrl and K_VCO at lock on the long channel in the blocks bench
LOCK = {
    "typical":   (3, 1.18, 2.63e9),
    "slow_hot":  (7, 1.28, 1.85e9),
    "fast_cold": (0, 0.95, 4.73e9),
}


class RippleError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Detector outputs in lock
# ---------------------------------------------------------------------------
def hogge_pulses(bits, start, ui=UI):
    """Pulses of a locked Hogge detector, (prop, ref) as lists of (t_on, t_off).

    prop is high for the half UI after each data transition, and ref for the
    half UI after that.
    """
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise RippleError("the bits must be two or more values of 0 and 1")
    prop, ref = [], []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * ui
            prop.append((edge, edge + ui / 2))
            ref.append((edge + ui / 2, edge + ui))
    if not prop:
        raise RippleError("the bits hold no transition")
    return prop, ref


def pulse_pwl(pulses, sign, edge=EDGE_S, swing=XOR_SWING):
    """One side of an XOR output, about its level, high during each pulse."""
    high, low = sign * swing / 4, -sign * swing / 4
    points = [(0.0, low)]
    for on, off in pulses:
        points += [(on - edge / 2, low), (on + edge / 2, high), (off - edge / 2, high), (off + edge / 2, low)]
    return " ".join(f"{time:.5e} {volts:.4f}" for time, volts in points)


def deck(header, cells, vcc, vdd, bits, band, ctrl_v):
    prop, ref = hogge_pulses(bits, SETTLE_S)
    stop = SETTLE_S + len(bits) * UI
    sources = []
    for name, pulses in (("prop", prop), ("ref", ref)):
        for side, sign in (("p", +1), ("n", -1)):
            sources += [f"v{name}_{side} src_{name}_{side} level pwl({pulse_pwl(pulses, sign)})",
                        f"r{name}_{side} src_{name}_{side} {name}_{side} {SOURCE_R:g}"]
    return "\n".join([
        "* remcdr ctrl ripple in lock, vtoi, loop_filter and vco_core",
        f'.include "{header}"',
        f'.include "{cells}"',
        f"vvcc vcc 0 {vcc}",
        f"vvdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vpden pd_en 0 {vdd}",
        "vacqup acq_up 0 0",
        "vacqdn acq_dn 0 0",
        *[f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3)],
        f"vlevel level 0 {vcc - XOR_DROP}",
        "",
        "* XOR outputs of a locked detector",
        *sources,
        "",
        "xbias en nbias qbias vcc vdd 0 bias",
        "xvtoi prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd 0 vtoi",
        "xfilter ctrl 0 loop_filter",
        "xvco ctrl band0 band1 band2 out_p out_n nbias qbias vcc vdd 0 vco_core",
        f"cout_p out_p 0 {OUT_LOAD:g}",
        f"cout_n out_n 0 {OUT_LOAD:g}",
        "xw_ctrl ctrl 0 cparasitic C=20f",
        "",
        ".nodeset v(nbias)=0.65 v(qbias)=1.15",
        "* Both filter nodes start at the lock voltage, so that C does not charge",
        "* through R during the run, and the ring gets a small kick to start.",
        f".ic v(ctrl)={ctrl_v} v(xfilter.zero)={ctrl_v}",
        ".ic v(xvco.a_p)={vcc-0.14} v(xvco.a_n)={vcc-0.16}",
        f".tran 1p {stop:.4e} 0 {MAX_STEP:.1e}",
        spice.control("set wr_singlescale", "run", "linearize", "wrdata ripple.txt v(ctrl)"),
        ".end",
        "",
    ])


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def ripple(t, v, start, kvco, ui=UI):
    """Ripple of ctrl after start, about its straight-line drift.

    Returns dict(ripple_mv_pp, drift_mv_per_ns, phase_ps_pp), the last being
    the VCO phase that the ripple alone moves, at kvco.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise RippleError("ctrl needs two equal columns of 16 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise RippleError("ctrl holds a bad value or its time does not rise")
    inside = t >= start
    if inside.sum() < 16 or t[-1] - start < 10 * ui:
        raise RippleError(f"the run holds too little after {start:.3g} s")
    t, v = t[inside], v[inside]
    slope, intercept = np.polyfit(t, v, 1)
    rest = v - (slope * t + intercept)
    step = np.diff(t)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rest[1:] + rest[:-1]) * step)]) * kvco
    phase -= np.polyval(np.polyfit(t, phase, 1), t)
    return {"ripple_mv_pp": float(np.ptp(rest)) * 1e3, "drift_mv_per_ns": float(slope) * 1e-6,
            "phase_ps_pp": float(np.ptp(phase)) * ui * 1e12}


def read_ripple(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RippleError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RippleError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 16:
        raise RippleError(f"{path} is not two columns of 16 or more rows")
    return table[:, 0], table[:, 1]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_corner(corner, folder):
    import lane
    inputs = lane.local_inputs(corner, folder)
    bits = spice.prbs7(127 * PERIODS + 1)
    band, ctrl_v, kvco = LOCK[corner]
    spice.run(deck(inputs["header"], inputs["cells"], inputs["vcc"], inputs["vdd"], bits, band, ctrl_v), folder,
              "ripple", ["ripple.txt"])
    t, v = read_ripple(pathlib.Path(folder) / "ripple.txt")
    return ripple(t, v, SETTLE_S + 127 * UI, kvco)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ctrl ripple in lock")
    parser.add_argument("--corner", action="append", choices=sorted(LOCK), help="corner to run, once for each")
    parser.add_argument("--out", default=str(ROOT / "build" / "ctrl_ripple"))
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corner or ("slow_hot", "fast_cold"):
        try:
            figures = run_corner(corner, pathlib.Path(args.out).resolve() / corner)
        except (RippleError, spice.SpiceError, RuntimeError) as error:
            print(f"{corner}: Error: {error}")
            failed = True
            continue
        for name, value in figures.items():
            print(f"{corner} {name} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
