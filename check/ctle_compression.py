#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ctle_compression.py : CTLE stage 1 dc sweep and 1 dB compression
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners as crossed  # noqa: E402
import dc_levels  # noqa: E402
import fixtures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHECK_CORNERS = ("slow_cold", "fast_cold")
CODES = range(8)

P1DB_MIN = 0.4          # V differential at the stage 1 input
COMPRESSION_DB = 1.0
SMALL_SIGNAL = 0.02     # V, half-width of the gain fit about zero
SWEEP = 1.6             # V, open-circuit differential at the driver
STEP = 0.005
DRIVER_R = 50.0
VTT_DROP = 0.35
MAX_JOBS = 2


class CompressionError(Exception):
    pass


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def compression_point(x, y, db=COMPRESSION_DB, small=SMALL_SIGNAL):
    """Smallest |x| at which y/x falls db below the small-signal gain, on either side.

    Returns (gain, point, reached). A side that never compresses counts as its
    largest |x|, so point is then a lower bound and reached is False.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 8:
        raise CompressionError("a sweep needs two equal one-dimensional columns of at least 8 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CompressionError("the sweep holds a non-finite value")
    if np.any(np.diff(x) <= 0):
        raise CompressionError("the input does not rise monotonically")
    if x[0] >= -small or x[-1] <= small:
        raise CompressionError("the sweep does not cover both signs beyond %.3f V" % small)
    core = np.abs(x) <= small
    if np.count_nonzero(core) < 3:
        raise CompressionError("fewer than three points within %.3f V of zero" % small)
    gain = float(np.polyfit(x[core], y[core], 1)[0])
    if not math.isfinite(gain) or abs(gain) < 1e-6:
        raise CompressionError("no small-signal gain")

    limit = 10 ** (-db / 20)
    point, reached = math.inf, True
    for side in (x > small, x < -small):
        magnitude = np.abs(x[side])
        ratio = y[side] / (gain * x[side])
        order = np.argsort(magnitude)
        magnitude, ratio = magnitude[order], ratio[order]
        below = np.nonzero(ratio <= limit)[0]
        if below.size == 0:
            value, reached = float(magnitude[-1]), False
        elif below[0] == 0:
            value = float(magnitude[0])
        else:
            k = below[0]
            fraction = (ratio[k - 1] - limit) / (ratio[k - 1] - ratio[k])
            value = float(magnitude[k - 1] + fraction * (magnitude[k] - magnitude[k - 1]))
        point = min(point, value)
    return gain, point, reached


def read_sweep(path):
    """Input and output columns of one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise CompressionError("%s was not written" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise CompressionError("%s line %d: expected three columns, got %r" % (path, number, line))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CompressionError("%s line %d: not a number in %r" % (path, number, line)) from None
    if not rows:
        raise CompressionError("%s is empty" % path)
    data = np.array(rows)
    return data[:, 1], data[:, 2]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(corner, header, netlists):
    vtt = corner["vcc"] - VTT_DROP
    lines = fixtures.head("* ctle stage 1 dc sweep, every boost code", header, netlists)
    lines += ["ven en 0 {vdd}",
              "vb0 boost0 0 0",
              "vb1 boost1 0 0",
              "vb2 boost2 0 0",
              "xbias en nbias qbias vcc vdd vss bias",
              "",
              "* driver about VTT through 50 ohm a side",
              "vcm cm 0 %.4f" % vtt,
              "vd dd 0 0",
              "edp drv_p cm dd 0 0.5",
              "edn drv_n cm dd 0 -0.5",
              "rdp drv_p pad_p %g" % DRIVER_R,
              "rdn drv_n pad_n %g" % DRIVER_R,
              "",
              "* stage 1 loaded by stage 2 and the limiter",
              "xfront pad_p pad_n data_p data_n ctle_p ctle_n boost0 boost1 boost2 qbias vcc vdd vss rx_frontend",
              "xlp vcc data_p le vss npn13G2 Nx=1",
              "xln vcc data_n le vss npn13G2 Nx=1",
              "xlr le vss vss rppd w=1e-6 l=1.654e-6 m=1 b=0",
              "",
              ".control",
              "set wr_singlescale"]
    for code in CODES:
        for bit in range(3):
            lines.append("alter vb%d dc=%g" % (bit, corner["vdd"] if code >> bit & 1 else 0.0))
        lines += ["dc vd %g %g %g" % (-SWEEP, SWEEP, STEP),
                  "let x = v(pad_p) - v(pad_n)",
                  "let y = v(xfront.mid_p) - v(xfront.mid_n)",
                  "wrdata code%d.txt x y" % code,
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(name, corner, workdir, pdk_root):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    for code in CODES:
        (folder / ("code%d.txt" % code)).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(dc_levels.spiceinit(pdk_root))
    header = folder / "header.spice"
    header.write_text(dc_levels.model_header(corner, pdk_root))
    netlists, _ = dc_levels.resolve_netlists("rx_frontend")
    (folder / "sweep.spice").write_text(deck(corner, header, netlists))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "sweep.spice"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise CompressionError("ngspice exit %d, see %s" % (done.returncode, folder / "ngspice.log"))
    for line in log.splitlines():
        if re.search(r"^\s*error\b|could not be simulated|unknown subckt", line, re.I):
            raise CompressionError("ngspice: %s (see %s)" % (line.strip(), folder / "ngspice.log"))
    return {code: compression_point(*read_sweep(folder / ("code%d.txt" % code))) for code in CODES}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def report(name, table):
    for code, (gain, point, reached) in sorted(table.items()):
        print("ctle1_gain_%s_code%d = %.3f" % (name, code, gain))
        print("ctle1_p1db_%s_code%d = %.3f" % (name, code, point))
        if not reached:
            print("note: %s code %d did not compress within the sweep, so %.3f V is a lower bound"
                  % (name, code, point))
    lowest = min(point for _, point, _ in table.values())
    print("ctle1_p1db_%s_min = %.3f" % (name, lowest))
    if lowest < P1DB_MIN:
        print("FAIL %s: 1 dB compression at %.3f V, below %.2f V" % (name, lowest, P1DB_MIN))
        return True
    return False


def main(argv=None):
    return crossed.run_checks(argv, "ctle compression", "CTLE stage 1 dc compression at every boost code",
                              CHECK_CORNERS, ROOT / "build" / "ctle_compression", dc_levels.load_corners,
                              run_corner, (CompressionError, dc_levels.CheckError), report, MAX_JOBS)


if __name__ == "__main__":
    sys.exit(main())
