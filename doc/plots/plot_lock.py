#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_lock.py : training trace of one model lock run
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import training  # noqa: E402

PHASE_COLOURS = {
    "band":   "#dbe9f6",
    "trim":   "#e6f2df",
    "pullin": "#fdf0d5",
    "boost":  "#eeeeee",
    "qual":   "#ece0f3",
}
PHASE_NAMES = {"band": "band search", "trim": "trim", "pullin": "pull-in", "boost": "boost search",
               "qual": "qualification"}


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Trace
# ---------------------------------------------------------------------------
def phase_spans(trace, states, reset_ns):
    """(phase, start_ns, stop_ns) for each run of rows in one sequencer phase after reset."""
    time_ns, codes = trace[:, 0], trace[:, 7]
    after = time_ns > reset_ns
    if not after.any():
        raise PlotError(f"the trace holds no row after reset at {reset_ns:.1f} ns")
    spans, start, current = [], reset_ns, None
    for at, code in zip(time_ns[after], codes[after]):
        if int(code) not in states:
            raise PlotError(f"the trace holds sequencer state {code:g} at {at:.1f} ns, which lane_seq does not name")
        phase = states[int(code)]
        if current is None:
            current = phase
        elif phase != current:
            spans.append((current, start, previous))
            start, current = previous, phase
        previous = at
    spans.append((current, start, previous))
    return spans


def lock_marks(trace, figures, states):
    """Lock time by the project's rule, with the band search start and the locked time."""
    if "locked_ns" not in figures:
        raise PlotError("the run printed no locked_ns, so it never locked")
    verdict = training.lock_verdict(trace, figures, states)
    if verdict["problem"] or not np.isfinite(verdict["lock_time_us"]):
        raise PlotError(f"the run gives no lock time: {verdict['problem']}")
    spans = phase_spans(trace, states, figures["reset_ns"])
    searches = [start for phase, start, _ in spans if phase == "band"]
    if not searches:
        raise PlotError("the trace holds no band search")
    return {"lock_time_us": verdict["lock_time_us"], "boost_us": verdict["phases_ns"]["boost"] / 1e3,
            "search_ns": searches[0], "locked_ns": figures["locked_ns"], "reset_ns": figures["reset_ns"],
            "spans": spans}


def read_run(folder):
    folder = pathlib.Path(folder)
    log = folder / f"{folder.name}.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    figures = training.printed_figures(log.read_text(errors="replace"))
    for name in ("reset_ns", "end_ns", "band", "boost"):
        if name not in figures:
            raise PlotError(f"{log} prints no {name}")
    trace = training.read_trace(folder / "trace.txt")
    if not np.all(np.isfinite(np.delete(trace, 5, axis=1))):
        raise PlotError(f"{folder / 'trace.txt'} holds a non-finite value outside the phase error")
    return trace, figures


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------
def draw(trace, figures, marks, title, run_name, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    origin = marks["reset_ns"]
    time_us = (trace[:, 0] - origin) / 1e3
    locked_us = (marks["locked_ns"] - origin) / 1e3
    search_us = (marks["search_ns"] - origin) / 1e3

    figure, axes = plt.subplots(4, 1, figsize=(8.0, 6.4), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1.0, 1.6, 1.0, 0.6]})
    # The run stops when locked rises, so locked is drawn low up to that edge.
    locked_time = np.array([0.0, locked_us, locked_us])
    locked = np.array([0.0, 0.0, 1.0])
    rows = ((time_us, trace[:, 1], "band", True), (time_us, trace[:, 2], "ctrl (V)", False),
            (time_us, trace[:, 3], "boost code", True), (locked_time, locked, "locked", False))
    for axis, (times, values, label, stepped) in zip(axes, rows):
        for phase, start, stop in marks["spans"]:
            if phase in PHASE_COLOURS:
                axis.axvspan((start - origin) / 1e3, (stop - origin) / 1e3, color=PHASE_COLOURS[phase],
                             linewidth=0)
        if stepped:
            axis.step(times, values, where="post", color="tab:blue", linewidth=1.2)
        else:
            axis.plot(times, values, color="tab:blue", linewidth=1.2 if label == "locked" else 0.8, zorder=3)
        axis.axvline(locked_us, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0].set_yticks(range(0, 8))
    axes[0].set_ylim(-0.5, 7.5)
    axes[2].set_yticks(range(0, 8))
    axes[2].set_ylim(-0.5, 7.5)
    axes[3].set_yticks([0, 1])
    axes[3].set_ylim(-0.2, 1.3)

    # phase names across the top
    for phase, start, stop in marks["spans"]:
        if phase in PHASE_NAMES and stop - start > 600.0:
            axes[0].text(((start + stop) / 2 - origin) / 1e3, 7.9, PHASE_NAMES[phase], ha="center",
                         va="bottom", fontsize=8)

    # lock time
    axes[3].annotate("", xy=(locked_us, 0.5), xytext=(search_us, 0.5),
                     arrowprops=dict(arrowstyle="<->", color="tab:red", linewidth=1.0))
    axes[3].text((search_us + locked_us) / 2, 0.62,
                 f"lock time {marks['lock_time_us']:.2f} us (band search to locked, "
                 f"{marks['boost_us']:.2f} us of boost search excluded)", ha="center", fontsize=8,
                 color="tab:red")
    axes[1].text(locked_us, axes[1].get_ylim()[0], f" locked at {locked_us:.2f} us", color="tab:red",
                 fontsize=8, ha="right", va="bottom")

    axes[-1].set_xlabel("Time after reset (us)")
    axes[-1].set_xlim(0.0, locked_us * 1.02)
    figure.suptitle(f"{title}, band {int(figures['band'])}, boost code {int(figures['boost'])}", fontsize=11)
    figure.text(0.5, 0.005, f"{run_name}, drawn by doc/plots/plot_lock.py.\n"
                "Model with the RTL logic, trace every 4 ns, run ends when locked rises.",
                ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Training trace of one model lock run")
    parser.add_argument("run_folder", help="lock run folder holding trace.txt and its log, "
                        "e.g. spec/lane/slow_cold/training/model/lock_long_low")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="what the run is, e.g. its corner and channel")
    parser.add_argument("--run-name", required=True, help="run named in the caption line")
    arguments = parser.parse_args(argv)
    try:
        trace, figures = read_run(arguments.run_folder)
        marks = lock_marks(trace, figures, training.sequencer_states())
        draw(trace, figures, marks, arguments.title, arguments.run_name, arguments.output)
    except (PlotError, training.TrainingError, ValueError, OSError) as error:
        print(f"Error: lock plot failed: {error}", file=sys.stderr)
        return 1
    print(f"lock_time_us = {marks['lock_time_us']:.2f}")
    print(f"locked_after_reset_us = {(marks['locked_ns'] - marks['reset_ns']) / 1e3:.2f}")
    print(f"boost_search_us = {marks['boost_us']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
