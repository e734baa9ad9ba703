#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# channel.py : RLGC ladder models of the long and short channels
# ---------------------------------------------------------------------------

import sys
from dataclasses import dataclass

import numpy as np

Z0 = 50.0
F_REF = 1e9

# ---------------------------------------------------------------------------
# Line segments, per side and per metre
# ---------------------------------------------------------------------------
# delay is the high-frequency delay, and with Z0 it sets L and C. r_skin and
# g_diel are the real parts of the loss terms at 1 GHz. The skin term is
# (1 + j) r_skin sqrt(f / 1 GHz), so it carries its own internal inductance,
# and g_diel = 2 pi (1 GHz) C tan_delta.


@dataclass(frozen=True)
class Line:
    delay: float       # s/m
    r_dc: float        # ohm/m
    r_skin: float      # ohm/m at 1 GHz
    tan_delta: float

    @property
    def inductance(self):
        return Z0 * self.delay

    @property
    def capacitance(self):
        return self.delay / Z0

    @property
    def g_diel(self):
        return 2 * np.pi * F_REF * self.capacitance * self.tan_delta


#                      delay      r_dc     r_skin   tan_delta
STRIPLINE = Line(      6.83e-9,   16.4,    195.0,   0.022)     # 60 um trace in FR4 (er 4.2), rough foil
TWINAX    = Line(      4.60e-9,    1.0,     24.0,   0.0007)    # 0.16 mm pair, foamed dielectric (er 1.9)

# ---------------------------------------------------------------------------
# Connector (pi of pad capacitance and pin inductance)
# ---------------------------------------------------------------------------
CONNECTOR_C = 0.20e-12     # F at each side
CONNECTOR_L = 0.50e-9      # H

# ---------------------------------------------------------------------------
# Foster branches for the loss terms
# ---------------------------------------------------------------------------
# One pole set serves both terms. Weights scale r_skin (complex fit of
# (1 + j) sqrt(f)) and g_diel (fit of f), by non-negative least squares from
# 0.1 to 30 GHz. They hold both within 1.5 % from 0.2 to 20 GHz.
#             pole (Hz)   skin       dielectric
BRANCHES = ((0.033e9,     0.31266,     0.07048),
            (0.32e9,      0.43919,     0.35388),
            (1.7e9,       0.98308,     1.80264),
            (9.4e9,       2.42166,    10.63824),
            (90e9,       16.19274,   187.71779))

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
# The ladder carries no L or C of its own, only the loss, and the T line
# behind it carries the whole delay. Half of each loss term sits in its own
# arm and half in the dual arm (R = Z0^2 G), so every section is matched to
# 50 ohm at every frequency. A plain R-in-series, G-in-shunt ladder with its
# delay taken out reflects badly, because R is then far above wL. The
# attenuation and dispersion of the line are kept to first order. r_dc stays
# in the series arm alone, so the shunt draws no DC from the receiver's VTT.
# The section counts keep the ladder within 0.5 dB of the distributed line
# to 16 GHz, with each section under 2.7 dB and 30 degrees there. The twinax
# faces the far end, and the stripline runs on the receiver board.
#                     line        length (m)  sections
CHANNELS = {
    "long":  (("line", TWINAX,    0.500,      3),
              ("connector",),
              ("line", STRIPLINE, 0.150,      10)),
    "short": (("line", STRIPLINE, 0.060,      3),),
}


# ---------------------------------------------------------------------------
# Elements
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Element:
    kind: str          # R, L, C, RL (parallel), RC (series)
    resistance: float = 0.0
    reactive: float = 0.0

    def impedance(self, s):
        if self.kind == "R":
            return self.resistance + 0 * s
        if self.kind == "L":
            return s * self.reactive
        if self.kind == "C":
            return 1 / (s * self.reactive)
        if self.kind == "RL":
            return s * self.reactive * self.resistance / (self.resistance + s * self.reactive)
        if self.kind == "RC":
            return self.resistance + 1 / (s * self.reactive)
        raise ValueError(f"unknown element kind {self.kind}")


@dataclass(frozen=True)
class Stage:
    kind: str          # series, shunt, tline
    elements: tuple = ()
    delay: float = 0.0

    def abcd(self, s):
        one = np.ones_like(s)
        zero = np.zeros_like(s)
        if self.kind == "series":
            z = sum(element.impedance(s) for element in self.elements)
            return np.array([[one, z], [zero, one]])
        if self.kind == "shunt":
            y = sum(1 / element.impedance(s) for element in self.elements)
            return np.array([[one, zero], [y, one]])
        if self.kind == "tline":
            cosh = np.cosh(s * self.delay)
            sinh = np.sinh(s * self.delay)
            return np.array([[cosh, Z0 * sinh], [sinh / Z0, cosh]])
        raise ValueError(f"unknown stage kind {self.kind}")


def series_arm(line, length):
    parts = [Element("R", resistance=line.r_dc * length)]
    for pole, skin, dielectric in BRANCHES:
        resistance = (skin * line.r_skin + Z0 ** 2 * dielectric * line.g_diel) * length / 2
        parts.append(Element("RL", resistance, resistance / (2 * np.pi * pole)))
    return Stage("series", tuple(parts))


def shunt_arm(line, length):
    parts = []
    for pole, skin, dielectric in BRANCHES:
        conductance = (dielectric * line.g_diel + skin * line.r_skin / Z0 ** 2) * length / 2
        parts.append(Element("RC", 1 / conductance, conductance / (2 * np.pi * pole)))
    return Stage("shunt", tuple(parts))


def line_impedances(line, s):
    """Per-metre series impedance and shunt admittance of the physical line."""
    z = line.r_dc + s * line.inductance
    y = s * line.capacitance
    for pole, skin, dielectric in BRANCHES:
        z = z + skin * line.r_skin * s / (s + 2 * np.pi * pole)
        y = y + dielectric * line.g_diel * s / (s + 2 * np.pi * pole)
    return z, y


def halve_shunt(stage):
    halves = (Element("RC", element.resistance * 2, element.reactive / 2)
              for element in stage.elements)
    return Stage("shunt", tuple(halves))


def line_stages(line, length, sections):
    step = length / sections
    series = series_arm(line, step)
    shunt = shunt_arm(line, step)
    end = halve_shunt(shunt)

    stages = [end]
    for index in range(sections):
        stages.append(series)
        stages.append(shunt if index < sections - 1 else end)
    stages.append(Stage("tline", delay=line.delay * length))
    return stages


def connector_stages():
    pad = Stage("shunt", (Element("C", reactive=CONNECTOR_C),))
    pin = Stage("series", (Element("L", reactive=CONNECTOR_L),))
    return [pad, pin, pad]


def channel_stages(name):
    if name not in CHANNELS:
        raise ValueError(f"unknown channel {name!r}, expected one of {sorted(CHANNELS)}")
    stages = []
    for piece in CHANNELS[name]:
        if piece[0] == "line":
            stages += line_stages(*piece[1:])
        else:
            stages += connector_stages()
    return stages


# ---------------------------------------------------------------------------
# S-parameters by ABCD cascade
# ---------------------------------------------------------------------------
def channel_abcd(name, frequency):
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    total = np.array([[np.ones_like(s), np.zeros_like(s)],
                      [np.zeros_like(s), np.ones_like(s)]])
    for stage in channel_stages(name):
        total = np.einsum("ijn,jkn->ikn", total, stage.abcd(s))
    return total


def s21(name, frequency):
    """Differential S21 into 100 ohm, equal to the single-ended S21 into 50 ohm."""
    (a, b), (c, d) = channel_abcd(name, frequency)
    return 2 / (a + b / Z0 + c * Z0 + d)


def s_matrix(name, frequency):
    (a, b), (c, d) = channel_abcd(name, frequency)
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21_ = 2 / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return np.moveaxis(np.array([[s11, s12], [s21_, s22]]), -1, 0)


def distributed_abcd(name, frequency):
    """ABCD of the same channel with each line solved as a distributed line."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    total = np.array([[np.ones_like(s), np.zeros_like(s)],
                      [np.zeros_like(s), np.ones_like(s)]])
    for piece in CHANNELS[name]:
        if piece[0] == "line":
            line, length = piece[1], piece[2]
            z, y = line_impedances(line, s)
            gamma = np.sqrt(z * y) * length
            impedance = np.sqrt(z / y)
            blocks = [np.array([[np.cosh(gamma), impedance * np.sinh(gamma)],
                                [np.sinh(gamma) / impedance, np.cosh(gamma)]])]
        else:
            blocks = [stage.abcd(s) for stage in connector_stages()]
        for block in blocks:
            total = np.einsum("ijn,jkn->ikn", total, block)
    return total


def distributed_s21(name, frequency):
    (a, b), (c, d) = distributed_abcd(name, frequency)
    return 2 / (a + b / Z0 + c * Z0 + d)


def insertion_loss_db(name, frequency):
    return -20 * np.log10(np.abs(s21(name, frequency)))


# ---------------------------------------------------------------------------
# SPICE subcircuit
# ---------------------------------------------------------------------------
def spice_value(value):
    return f"{value:.6g}"


def line_netlist(stages, side, first, last):
    lines = []
    counter = {"node": 0, "R": 0, "L": 0, "C": 0, "T": 0}

    def new_node():
        counter["node"] += 1
        return f"{side}{counter['node']}"

    def name(kind):
        counter[kind] += 1
        return f"{kind}{side}{counter[kind]}"

    node = first
    for index, stage in enumerate(stages):
        is_last = index == len(stages) - 1
        if stage.kind == "shunt":
            for element in stage.elements:
                if element.kind == "C":
                    lines.append(f"{name('C')} {node} ref {spice_value(element.reactive)}")
                else:
                    middle = new_node()
                    lines.append(f"{name('R')} {node} {middle} {spice_value(element.resistance)}")
                    lines.append(f"{name('C')} {middle} ref {spice_value(element.reactive)}")
            if is_last and node != last:
                raise ValueError("channel must end on a series stage or T line")
            continue

        if stage.kind == "tline":
            target = last if is_last else new_node()
            lines.append(f"{name('T')} {node} ref {target} ref Z0={spice_value(Z0)} "
                         f"TD={spice_value(stage.delay)} rel=10")
        else:
            here = node
            for position, element in enumerate(stage.elements):
                if position < len(stage.elements) - 1:
                    there = new_node()
                else:
                    there = target = last if is_last else new_node()
                if element.kind == "R":
                    lines.append(f"{name('R')} {here} {there} {spice_value(element.resistance)}")
                elif element.kind == "L":
                    lines.append(f"{name('L')} {here} {there} {spice_value(element.reactive)}")
                elif element.kind == "RL":
                    lines.append(f"{name('R')} {here} {there} {spice_value(element.resistance)}")
                    lines.append(f"{name('L')} {here} {there} {spice_value(element.reactive)}")
                else:
                    raise ValueError(f"{element.kind} cannot sit in a series arm")
                here = there
        node = target
    if node != last:
        raise ValueError("channel did not reach its output node")
    return lines


def subcircuit(name):
    stages = channel_stages(name)
    delay = sum(stage.delay for stage in stages)
    loss = insertion_loss_db(name, 8e9)[0]
    rule = "* " + "-" * 72
    text = [rule,
            f"* channel_{name} : {name} channel, two 50 ohm lines against ref",
            rule,
            f"* generated by channel/channel.py, {loss:.2f} dB at 8 GHz into 100 ohm "
            f"without pads, {delay * 1e9:.3f} ns in T lines",
            f".subckt channel_{name} in_p in_n out_p out_n ref"]
    for side in ("p", "n"):
        text.append(f"* {side} line")
        text += line_netlist(stages, side, f"in_{side}", f"out_{side}")
    text.append(f".ends channel_{name}")
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------
# Waveform reading and pulse comparison
# ---------------------------------------------------------------------------
def read_columns(path, columns):
    """Read an ngspice wrdata file, raising on anything short of clean numbers."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RuntimeError(f"cannot read simulation output {path}: {error}") from error
    if len(rows) < 2:
        raise RuntimeError(f"{path} holds {len(rows)} rows, too few to use")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise RuntimeError(f"{path} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns:
        raise RuntimeError(f"{path} has rows of {len(rows[0])} words, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds non-finite values")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise RuntimeError(f"{path} has a sweep that does not rise")
    return data


def loss_at(path, frequency, drive):
    """Insertion loss in dB at one frequency from a wrdata file of freq, re, im.

    drive is the differential source EMF, so a matched lossless path gives
    drive / 2 at the output and 0 dB.
    """
    data = read_columns(path, 3)
    freq = data[:, 0]
    if not freq[0] <= frequency <= freq[-1]:
        raise RuntimeError(f"{frequency:g} Hz lies outside the sweep of {path}")
    gain = np.hypot(data[:, 1], data[:, 2]) * 2 / drive
    if np.any(gain <= 0):
        raise RuntimeError(f"{path} holds a zero output")
    return -np.interp(frequency, freq, 20 * np.log10(gain))


def trapezoid_spectrum(frequency, width, edge, start):
    """Spectrum of a unit pulse, width at half height, linear edges."""
    return (width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * (start + (width + edge) / 2)))


def pulse_response(name, width, edge, start, amplitude, window=40e-9, step=0.25e-12):
    """Output of a trapezoid pulse through the channel by inverse FFT of S21."""
    points = int(round(window / step))
    frequency = np.fft.rfftfreq(points, step)
    spectrum = np.zeros(len(frequency), complex)
    spectrum[1:] = s21(name, frequency[1:]) * trapezoid_spectrum(frequency[1:], width, edge, start)
    spectrum[0] = s21(name, 1.0)[0].real * width
    time = np.arange(points) * step
    return time, amplitude * np.fft.irfft(spectrum, points) / step


def compare_pulses(time, reference, other_time, other):
    """Peak ratio and peak delay of other against reference."""
    for label, x, y in (("reference", time, reference), ("other", other_time, other)):
        if len(x) < 3 or len(x) != len(y) or not np.all(np.isfinite(y)):
            raise ValueError(f"{label} pulse is empty or garbled")
        if not np.all(np.diff(x) > 0):
            raise ValueError(f"{label} pulse has a time axis that does not rise")
    reference_peak = np.argmax(np.abs(reference))
    other_peak = np.argmax(np.abs(other))
    if reference[reference_peak] == 0:
        raise ValueError("reference pulse is zero")
    return {"peak_ratio": other[other_peak] / reference[reference_peak],
            "delay": peak_time(other_time, other, other_peak) - peak_time(time, reference, reference_peak)}


def peak_time(time, value, index):
    """Time of the extreme by a parabola through three samples."""
    index = min(max(index, 1), len(value) - 2)
    left, middle, right = value[index - 1:index + 2]
    curvature = left - 2 * middle + right
    offset = 0.0 if curvature == 0 else 0.5 * (left - right) / curvature
    return time[index] + offset * (time[index + 1] - time[index - 1]) / 2


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 1 or arguments[0] not in CHANNELS:
        sys.stderr.write(f"usage: channel.py {'|'.join(CHANNELS)}\n")
        return 2
    sys.stdout.write(subcircuit(arguments[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
