# ---------------------------------------------------------------------------
# spice.py : bench sources, PRBS7 and the ngspice runner
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import threading

import numpy as np

# ---------------------------------------------------------------------------
# Line rate and sources
# ---------------------------------------------------------------------------
BIT_RATE      = 16e9
UI            = 1.0 / BIT_RATE

DRIVER_SWING  = 0.4            # V per side open circuit, 800 mVppd into 100 ohm
DRIVER_RAMP   = 25e-12         # 0 to 100 %, so 15 ps from 20 to 80 %
DRIVER_R      = 50.0
FAR_PAD_C     = 200e-15
COUPLING_C    = 100e-9

CML_SWING     = 0.3            # V per side below vcc
CML_SOURCE_R  = 150.0          # ohm per side, as lim_buf's output
DATA_RAMP     = 25e-12         # 0 to 100 %, so 15 ps from 20 to 80 %
CLOCK_RAMP    = 20e-12         # 0 to 100 %, so 12 ps from 20 to 80 %


class SpiceError(RuntimeError):
    pass


_cpu = {"seconds": 0.0, "runs": 0}
_cpu_lock = threading.Lock()
_thread = threading.local()


def cpu_total():
    """CPU seconds of every ngspice run of this process so far."""
    with _cpu_lock:
        return _cpu["seconds"]


def thread_cpu():
    """CPU seconds of the ngspice runs of the calling thread so far."""
    return getattr(_thread, "seconds", 0.0)


def credit(seconds):
    """Count the CPU seconds of a run made elsewhere, as if this thread had made it."""
    with _cpu_lock:
        _cpu["seconds"] += seconds
    _thread.seconds = thread_cpu() + seconds


# ---------------------------------------------------------------------------
# Pattern
# ---------------------------------------------------------------------------
def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), the seven seed bits first, bit 6 of the seed leading."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) \
            or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit integer, got {seed!r}")
    bits = [(int(seed) >> (6 - index)) & 1 for index in range(7)]
    while len(bits) < n:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:n]


# ---------------------------------------------------------------------------
# Bench driver into the channel
# ---------------------------------------------------------------------------
def driver_pwl(bits, sign):
    """Open-circuit voltage of one driver side: midpoint through the operating point, pattern from t = 0."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = sign * DRIVER_SWING * (1 if bit else -1)
        if target == level:
            continue
        duration = DRIVER_RAMP * abs(target - level) / (2 * DRIVER_SWING)
        if index == 0:
            points = [(0.0, 0.0), (duration, target)]
        else:
            start = index * UI - duration / 2
            points += [(start, level), (start + duration, target)]
        level = target
    return " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)


def driver_lines(bits, channel="channel_long"):
    return "\n".join([
        "* bench driver, AC coupled, far-end pads",
        f"vdrvp drv_p 0 pwl({driver_pwl(bits, +1)})",
        f"vdrvn drv_n 0 pwl({driver_pwl(bits, -1)})",
        f"rdrvp drv_p tx_p {DRIVER_R:g}",
        f"rdrvn drv_n tx_n {DRIVER_R:g}",
        f"cpadp tx_p 0 {FAR_PAD_C:g}",
        f"cpadn tx_n 0 {FAR_PAD_C:g}",
        f"ccplp tx_p ch_p {COUPLING_C:g}",
        f"ccpln tx_n ch_n {COUPLING_C:g}",
        f"xchannel ch_p ch_n pad_p pad_n 0 {channel}",
    ])


# ---------------------------------------------------------------------------
# CML data and clock sources below vcc
# ---------------------------------------------------------------------------
def data_pwl(bits, sign, start):
    """Offset from vcc of one data side, ramps centred on the bit boundaries."""
    def level(bit):
        return 0.0 if (bit == 1) == (sign > 0) else -CML_SWING
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * UI
            points += [(edge - DATA_RAMP / 2, level(bits[index - 1])),
                       (edge + DATA_RAMP / 2, level(bits[index]))]
    return " ".join(f"{time:.5e} {volts:.3f}" for time, volts in points)


def data_source_lines(node_p, node_n, bits, start):
    return "\n".join([
        f"vsrc_{node_p} src_{node_p} vcc pwl({data_pwl(bits, +1, start)})",
        f"vsrc_{node_n} src_{node_n} vcc pwl({data_pwl(bits, -1, start)})",
        f"rsrc_{node_p} src_{node_p} {node_p} {CML_SOURCE_R:g}",
        f"rsrc_{node_n} src_{node_n} {node_n} {CML_SOURCE_R:g}",
    ])


def clock_source_lines(node_p, node_n, delay, period=UI):
    """Bench clock into node_p/node_n; with no delay it rises through zero at UI/2."""
    if not (math.isfinite(delay) and math.isfinite(period) and period > 2 * CLOCK_RAMP):
        raise SpiceError(f"bad clock delay {delay!r} or period {period!r}")
    start = (UI / 2 + delay - CLOCK_RAMP / 2) % period
    width = period / 2 - CLOCK_RAMP
    shape = f"{CLOCK_RAMP:.4e} {CLOCK_RAMP:.4e} {width:.5e} {period:.6e}"
    return "\n".join([
        f"vsrc_{node_p} src_{node_p} vcc pulse({-CML_SWING} 0 {start:.5e} {shape})",
        f"vsrc_{node_n} src_{node_n} vcc pulse(0 {-CML_SWING} {start:.5e} {shape})",
        f"rsrc_{node_p} src_{node_p} {node_p} {CML_SOURCE_R:g}",
        f"rsrc_{node_n} src_{node_n} {node_n} {CML_SOURCE_R:g}",
    ])


# ---------------------------------------------------------------------------
# ngspice runner
# ---------------------------------------------------------------------------
# A singular matrix during gmin or source stepping is only a warning, and a
# failed operating point ends in an error line or an aborted simulation.
ERRORS = re.compile(r"^[ \t]*(error|fatal)\b.*|^.*\berror\b:.*|simulation\(s\) aborted|"
                    r"timestep too small|no such vector|unable to open|"
                    r"too (few|many) parameters|unknown subckt|could not be|cannot open",
                    re.IGNORECASE | re.MULTILINE)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.MULTILINE)


def control(*lines):
    """A control block with one thread and the CPU counts at its end."""
    return "\n".join([".control", "set num_threads=1", *lines, "rusage all", ".endc"])


def spiceinit_folder(folder):
    for place in [folder, *folder.parents]:
        if (place / ".spiceinit").is_file():
            return place
    return None


def analysis_seconds(text):
    """ngspice's own analysis time from 'rusage all'; a log without it did not finish its control block."""
    found = ANALYSIS_TIME.findall(text)
    if not found:
        raise SpiceError("no 'Total analysis time' line, so the deck has no 'rusage all'")
    return float(found[-1])


def reap(process):
    """Wait for a child process; return its exit code and its CPU seconds (user and system)."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def _execute(command, folder, environment, log):
    """Run command with its output in log; return the exit code and the CPU seconds of the process."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=handle,
                                   stderr=subprocess.STDOUT)
    return reap(process)


def run(deck, folder, name, outputs=()):
    """Run one deck in batch mode and return its CPU seconds.

    This ngspice build prints elapsed and analysis time under 'rusage all'
    but no CPU time, so the CPU seconds are the kernel's count for the
    process (user and system). An error line, a non-zero exit, a missing
    output file or a missing 'rusage all' block fails the run.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for output in outputs:
        if (folder / output).exists():
            (folder / output).unlink()
    path.write_text(deck if deck.endswith("\n") else deck + "\n")

    environment = dict(os.environ)
    init = spiceinit_folder(folder.resolve())
    if init is not None and "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(init)
    try:
        code, seconds = _execute(["ngspice", "-b", path.name], folder, environment, log)
    except OSError as error:
        raise SpiceError(f"ngspice could not start: {error}") from None
    text = log.read_text(errors="replace")

    found = ERRORS.search(text)
    if code != 0 or found:
        cause = found.group(0).strip() if found else f"exit {code}"
        raise SpiceError(f"ngspice failed on {path} ({cause}); see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"ngspice wrote no {', '.join(missing)} in {folder}; see {log}")
    analysis_seconds(text)
    with _cpu_lock:
        _cpu["runs"] += 1
    credit(seconds)
    return seconds


# ---------------------------------------------------------------------------
# Operating point seed for self-heated decks
# ---------------------------------------------------------------------------
NPN_LINE = re.compile(r"(?im)^(x\S+(?:\s+\S+){4}\s+npn13G2)(?=\s)")
PRINTED = re.compile(r"(?m)^([A-Za-z_][\w.]*)\s*=\s*([-+\d.eE]+)\s*$")


def cool_cells(cells, folder):
    """Copy of the cells with npn13G2 self-heating off."""
    path = pathlib.Path(folder) / "cells_cool.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(NPN_LINE.sub(r"\1 selft=0", pathlib.Path(cells).read_text()))
    return path


def seed_nodeset(deck, cells, folder, name="seed"):
    """Node voltages of the deck's operating point without self-heating, as a .nodeset file.

    At the cold corners the self-heated operating point of a large deck can
    fail on a NaN in the thermal limiter, and it converges from this seed.
    deck holds no control block and includes cells by their path.
    """
    folder = pathlib.Path(folder)
    cool = cool_cells(cells, folder)
    text = deck.replace(str(cells), str(cool))
    if text == deck:
        raise SpiceError(f"the deck does not include {cells}")
    run("\n".join([text, control("op", "print all"), ".end"]), folder, name)
    values = PRINTED.findall((folder / f"{name}.log").read_text(errors="replace"))
    lines = [f".nodeset v({node})={value}" for node, value in values
             if "#" not in node and not node.endswith("branch")]
    if not lines:
        raise SpiceError(f"the operating point in {folder / name}.log printed no node voltage")
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
