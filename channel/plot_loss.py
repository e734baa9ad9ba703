#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loss.py : differential insertion loss of the channel models
# ---------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

import channel

MARK = 8e9


def differential_network(name, frequency):
    """Four-port of the two uncoupled lines, turned into mixed mode."""
    two_port = channel.s_matrix(name, frequency.f)
    single = np.zeros((len(frequency.f), 4, 4), complex)
    for plus, minus in ((0, 2), (1, 3)):
        single[:, plus, plus] = two_port[:, 0, 0]
        single[:, plus, minus] = two_port[:, 0, 1]
        single[:, minus, plus] = two_port[:, 1, 0]
        single[:, minus, minus] = two_port[:, 1, 1]
    network = skrf.Network(frequency=frequency, s=single, z0=channel.Z0, name=f"channel_{name}")
    network.se2gmm(p=2)
    return network


def main(arguments):
    if len(arguments) != 1:
        sys.stderr.write("usage: plot_loss.py OUTPUT.png\n")
        return 2

    frequency = skrf.Frequency(0.01, 20, 1999, unit="GHz")
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, colour in (("long", "tab:red"), ("short", "tab:blue")):
        network = differential_network(name, frequency)
        sdd21 = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        at_mark = np.interp(MARK, frequency.f, sdd21)
        axes.plot(frequency.f / 1e9, sdd21, color=colour, label=f"{name} channel")
        axes.plot(MARK / 1e9, at_mark, "o", color=colour)
        axes.annotate(f"{-at_mark:.1f} dB", (MARK / 1e9, at_mark), xytext=(8, 6),
                      textcoords="offset points", color=colour)

    axes.axvline(MARK / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 20)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("SDD21 (dB), 100 ohm, without pads")
    axes.set_title("Channel differential insertion loss")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.text(0.5, 0.01, "Computed by channel/plot_loss.py from the RLGC ladder models of channel/channel.py, "
                "no simulator run.", ha="center", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
