#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_eye.py : CTLE eye of a lane run, transistors beside the model
# ---------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
import measure  # noqa: E402
from spice import UI, prbs7  # noqa: E402

PHASE_POINTS = 64
DRAW_SPAN_UI = 1.5
DRAW_POINTS  = 193
HEIGHT_TOL   = 2e-3          # mV, the log prints six significant figures
WIDTH_TOL    = 1e-6

LOG_FIGURES = ("boost_code", "data_arrival_ui", "latency_bits", "bits_compared", "ctle_arrival_ui",
               "ctle_eye_height_mv", "ctle_eye_width_ui", "model_eye_height_mv", "model_eye_width_ui")


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
def read_figures(path, names=LOG_FIGURES):
    """Figures printed as name = number in a bench log; each name must appear once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text(errors="replace")):
        if name not in names:
            continue
        if name in found:
            raise PlotError(f"{path} prints {name} twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} reads {text!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return found


def whole(figures, name):
    value = figures[name]
    if value != int(value):
        raise PlotError(f"{name} = {value} is not a whole number")
    return int(value)


def lane_bits(arrival):
    """The lane bench's PRBS7, as long as its run for this data arrival."""
    valid = (arrival + lane.PIPELINE_UI) * UI
    stop = valid + (lane.LEAD_IN + lane.COMPARED_BITS + lane.TAIL_UI) * UI
    return [int(bit) for bit in prbs7(int(stop / UI) + 2)]


def read_bits(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text().strip()
    if not text or set(text) - {"0", "1"}:
        raise PlotError(f"{path} holds something other than one line of 0 and 1")
    return [int(bit) for bit in text]


def describe_netlist(cells):
    """How the run simulated pd_core, read from the netlist it used."""
    cells = pathlib.Path(cells)
    if not cells.is_file():
        raise PlotError(f"{cells} is missing")
    text = cells.read_text(errors="replace")
    if not re.search(r"(?im)^\.subckt\s+pd_core\b", text):
        raise PlotError(f"{cells} holds no pd_core")
    if re.search(r"(?im)^\*\s*pd_core, extracted by magic", text):
        return "pd_core extracted, other blocks schematic"
    return "all blocks schematic"


def read_corner(header):
    header = pathlib.Path(header)
    if not header.is_file():
        raise PlotError(f"{header} is missing")
    first = header.read_text().splitlines()[:1]
    if not first or not re.fullmatch(r"\*\s*\w+\s*", first[0]):
        raise PlotError(f"{header} does not begin with its corner name")
    return first[0].lstrip("*").strip()


# ---------------------------------------------------------------------------
# Eye fold
# ---------------------------------------------------------------------------
def fold(t, v, ui, sent, delay, first, count, phase_points=PHASE_POINTS):
    """Eye of the sent bits first to first + count - 1, folded as the lane bench folds it.

    Returns the bench's figures (height in the units of v, width in UI)
    with the decision centres, the class of each bit, the opening by
    phase and the best phase index, so that the drawing shows the same eye.
    """
    figures = measure.eye_of_bits(t, v, ui, sent, delay, first, count, phase_points)
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)

    # same centres and alignment as the bench
    span = (delay + first * ui, delay + (first + count) * ui)
    centre = measure._fold_centre(t, v, *span, ui)
    nominal = delay + (first + 0.5) * ui
    nudge = (centre - nominal + 0.5 * ui) % ui - 0.5 * ui
    shift = figures["shift"]
    centres = nominal + nudge + np.arange(shift, count + shift) * ui
    offsets, traces = measure._traces(t, v, centres, ui, phase_points)
    ones = np.asarray(sent[first:first + count]) == 1

    opening = measure._opening(traces, ones)
    best = measure._best_index(opening, float(np.max(np.abs(v))))
    upper = float(traces[ones, best].min())
    lower = float(traces[~ones, best].max())
    height = upper - lower if upper > 0.0 > lower else float(opening[best])
    width = np.count_nonzero(opening > 0.0) / phase_points
    if abs(height - figures["height"]) > 1e-9 * max(1.0, abs(height)) or width != figures["width_ui"]:
        raise PlotError(f"the drawn fold ({height:.6g}, {width:.4g} UI) differs from the bench's eye "
                        f"({figures['height']:.6g}, {figures['width_ui']:.4g} UI)")
    return {"height": height, "width_ui": width, "errors": figures["decision_errors"], "bits": figures["bits"],
            "centres": centres, "ones": ones, "offsets": offsets, "opening": opening, "best": best,
            "upper": upper, "lower": lower}


def open_spans(offsets, opening, ui):
    """Phase spans (in UI, from the fold centre) where the eye is open."""
    step = (offsets[1] - offsets[0]) / ui
    spans, start = [], None
    for index, value in enumerate(opening):
        if value > 0.0 and start is None:
            start = index
        if value <= 0.0 and start is not None:
            spans.append((offsets[start] / ui - step / 2, offsets[index - 1] / ui + step / 2))
            start = None
    if start is not None:
        spans.append((offsets[start] / ui - step / 2, offsets[-1] / ui + step / 2))
    return spans


def draw_traces(t, v, centres, ui, span_ui=DRAW_SPAN_UI, points=DRAW_POINTS):
    offsets = np.linspace(-span_ui / 2, span_ui / 2, points) * ui
    return offsets, np.interp(np.asarray(centres)[:, None] + offsets[None, :], t, v)


def check_against_log(name, eye, height_mv, width_ui):
    if abs(eye["height"] * 1e3 - height_mv) > HEIGHT_TOL or abs(eye["width_ui"] - width_ui) > WIDTH_TOL:
        raise PlotError(f"the {name} eye reads {eye['height'] * 1e3:.3f} mVppd and {eye['width_ui']:.5f} UI, "
                        f"the bench printed {height_mv:.3f} mVppd and {width_ui:.5f} UI")


# ---------------------------------------------------------------------------
# Both eyes from a lane run folder
# ---------------------------------------------------------------------------
def lane_eyes(folder):
    folder = pathlib.Path(folder)
    figures = read_figures(folder / "command.log")
    code = whole(figures, "boost_code")
    arrival = whole(figures, "data_arrival_ui")
    first = whole(figures, "latency_bits") + lane.LEAD_IN
    count = whole(figures, "bits_compared")

    bits = lane_bits(arrival)
    model_bits = read_bits(folder / "training" / "model" / f"ctle_code{code}" / "bits.txt")
    if model_bits != bits:
        raise PlotError(f"the model's bits for code {code} are not the lane bench's PRBS7")

    # transistors
    wave = measure.read_wrdata(folder / "lane" / "lane.txt", ["ctle"])
    t, v = wave["time"], wave["ctle"]
    low, high = max(arrival - lane.DELAY_SPAN, 0), arrival + lane.DELAY_SPAN
    delay = lane.bit_delay(t, v, bits, UI, low, high, t_min=UI)
    if delay != whole(figures, "ctle_arrival_ui"):
        raise PlotError(f"the CTLE arrival reads {delay} UI, the bench printed {figures['ctle_arrival_ui']:g}")
    transistors = fold(t, v, UI, bits, delay * UI, first, count)
    transistors["wave"] = (t, v)
    check_against_log("transistor", transistors, figures["ctle_eye_height_mv"], figures["ctle_eye_width_ui"])

    # model at the same code
    table = np.loadtxt(folder / "training" / "model" / f"ctle_code{code}" / "ctle.txt", ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 16 or not np.all(np.isfinite(table)):
        raise PlotError("the model's CTLE dump is not two finite columns")
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    t, v = table[keep, 0], table[keep, 1]
    delay = lane.bit_delay(t, v, bits, UI, low, high, t_min=UI)
    model = fold(t, v, UI, bits, delay * UI, first, count)
    model["wave"] = (t, v)
    check_against_log("model", model, figures["model_eye_height_mv"], figures["model_eye_width_ui"])

    return {"transistors": transistors, "model": model, "code": code, "count": count,
            "corner": read_corner(folder / "header.spice"), "netlist": describe_netlist(folder / "cells.spice")}


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------
def draw(eyes, run_name, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9.6, 4.4), dpi=100, sharey=True)
    panels = (("transistors", f"Transistors ({eyes['netlist']})"), ("model", f"Model fitted to block runs at {eyes['corner']}"))
    for axis, (key, label) in zip(axes, panels):
        eye = eyes[key]
        t, v = eye["wave"]
        offsets, traces = draw_traces(t, v, eye["centres"], UI)
        x = offsets / UI
        for trace, one in zip(traces, eye["ones"]):
            axis.plot(x, trace * 1e3, color="tab:blue" if one else "tab:orange", linewidth=0.5, alpha=0.35)
        axis.axhline(0.0, color="black", linewidth=0.8, linestyle="--")

        # eye height at the best phase
        phase = eye["offsets"][eye["best"]] / UI
        axis.annotate("", xy=(phase, eye["upper"] * 1e3), xytext=(phase, eye["lower"] * 1e3),
                      arrowprops=dict(arrowstyle="<->", color="tab:red", linewidth=1.4))
        axis.text(phase + 0.03, 0.55 * eye["upper"] * 1e3, f"{eye['height'] * 1e3:.1f} mVppd",
                  color="tab:red", fontsize=9)

        # eye width on the threshold
        for start, stop in open_spans(eye["offsets"], eye["opening"], UI):
            axis.plot([start, stop], [0.0, 0.0], color="tab:green", linewidth=3.0, solid_capstyle="butt")
        axis.text(phase + 0.03, -0.15 * abs(eye["lower"]) * 1e3 - 8, f"{eye['width_ui']:.2f} UI",
                  color="tab:green", fontsize=9)

        axis.set_title(f"{label}\n{eye['errors']} decision errors in {eye['bits']} bits", fontsize=9)
        axis.set_xlim(x[0], x[-1])
        axis.set_xlabel("Phase from the eye centre (UI)")
        axis.grid(True, alpha=0.3)

    axes[0].set_ylabel("ctle_p - ctle_n (mV)")
    figure.suptitle(f"CTLE output eye, {eyes['corner']}, long channel, boost code {eyes['code']}, "
                    f"{eyes['count']} compared bits", fontsize=11)
    figure.text(0.5, 0.01, f"{run_name}, lane bench, drawn by doc/plots/plot_eye.py.\n"
                "Sent ones blue, zeros orange, threshold dashed at 0 V, height red at the best phase, "
                "width green.", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save_small(figure, output)
    plt.close(figure)


def save_small(figure, output):
    """PNG in an adaptive palette, which keeps a plot of many thin traces small."""
    import io

    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(output, optimize=True)


def main(argv):
    parser = argparse.ArgumentParser(description="CTLE eye of a lane run, transistors and model")
    parser.add_argument("run_folder", help="lane bench folder of one corner, e.g. spec/lane/slow_cold")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run-name", required=True, help="run named in the caption line")
    arguments = parser.parse_args(argv)
    try:
        eyes = lane_eyes(arguments.run_folder)
        draw(eyes, arguments.run_name, arguments.output)
    except (PlotError, ValueError, OSError) as error:
        print(f"Error: eye plot failed: {error}", file=sys.stderr)
        return 1
    for key in ("transistors", "model"):
        eye = eyes[key]
        print(f"{key}_eye_height_mv = {eye['height'] * 1e3:.3f}")
        print(f"{key}_eye_width_ui = {eye['width_ui']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
