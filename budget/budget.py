#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# budget.py : loss and jitter budget of the lane
# ---------------------------------------------------------------------------
import argparse
import math
import pathlib
import sys

import numpy as np
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "channel"))

import channel  # noqa: E402
import fit  # noqa: E402
import jitter  # noqa: E402
import training  # noqa: E402

PAD_C          = 200e-15       # F per side, at each end
LOSS_HZ        = 8e9
LOW_HZ         = 1e6           # lowest point of the front end's AC run
PRBS_PERIOD    = 127
SINE_POINTS    = 256           # phase errors over one jitter period
AGREEMENT      = 0.25          # budget against the blocks bench's figure
CORNERS        = ("typical", "slow_hot", "slow_cold", "fast_cold")


class BudgetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Loss
# ---------------------------------------------------------------------------
def frequencies(*points_hz):
    return skrf.Frequency.from_f(np.asarray(points_hz, dtype=float), unit="Hz")


def channel_network(name, frequency):
    """Half circuit of the channel, whose S21 into 50 ohm is its SDD21 into 100 ohm."""
    return skrf.Network(frequency=frequency, s=channel.s_matrix(name, frequency.f), z0=channel.Z0,
                        name=f"channel_{name}")


def pad_network(frequency, capacitance=PAD_C):
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=channel.Z0, z0=channel.Z0)
    return media.shunt_capacitor(capacitance)


def insertion_loss_db(network):
    magnitude = np.abs(network.s[:, 1, 0])
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise BudgetError(f"{network.name} has no usable S21")
    return -20 * np.log10(magnitude)


def stage_of(values, code):
    names = ("gain", "fz_hz", "fp1_hz", "fp2_hz")
    missing = [f"ctle_c{code}_{name}" for name in names if f"ctle_c{code}_{name}" not in values]
    if missing:
        raise BudgetError(f"model.params has no {', '.join(missing)}")
    return {name: values[f"ctle_c{code}_{name}"] for name in names}


def ctle_boost_db(stage, f_hz=LOSS_HZ):
    """Peaking of the two fitted stages at f_hz over DC."""
    response = fit.pole_zero_response(np.array([0.0, f_hz]), stage["gain"], stage["fz_hz"],
                                      stage["fp1_hz"], stage["fp2_hz"]) ** 2
    return float(20 * math.log10(abs(response[1]) / abs(response[0])))


def schematic_droop_db(path, f_hz=LOSS_HZ):
    """Loss at f_hz over the lowest point from the driver to the CTLE output, front end AC run."""
    table = training.read_table(path, 11)
    frequency = table[:, 0]
    if not frequency[0] <= f_hz <= frequency[-1]:
        raise BudgetError(f"{path} does not reach {f_hz:.3g} Hz")
    drive = table[:, 1] + 1j * table[:, 2]
    ctle = table[:, 7] + 1j * table[:, 8]
    if np.any(drive == 0) or np.any(ctle == 0):
        raise BudgetError(f"{path} holds a zero drive or output")
    gain_db = 20 * np.log10(np.abs(ctle / drive))
    return float(gain_db[0] - np.interp(math.log(f_hz), np.log(frequency), gain_db))


def loss_budget(stage):
    frequency = frequencies(LOW_HZ, LOSS_HZ)
    pad = pad_network(frequency)
    found = {"pad_db": float(insertion_loss_db(pad)[1])}
    for name in ("long", "short"):
        bare = channel_network(name, frequency)
        padded = insertion_loss_db(pad ** bare ** pad)
        found[f"{name}_db"] = float(insertion_loss_db(bare)[1])
        found[f"{name}_pads_db"] = float(padded[1] - insertion_loss_db(bare)[1])
        found[f"{name}_low_db"] = float(padded[0])
        found[f"{name}_droop_db"] = float(padded[1] - padded[0])
    found["ctle_boost_db"] = ctle_boost_db(stage)
    for name in ("long", "short"):
        found[f"{name}_remaining_db"] = found[f"{name}_droop_db"] - found["ctle_boost_db"]
    return found


# ---------------------------------------------------------------------------
# Bathtub
# ---------------------------------------------------------------------------
def bathtub(phase_ui, left_ui, right_ui, sigma_ui):
    """Error rate of a sampler at each phase from the eye middle, Gaussian jitter."""
    return np.array([jitter.ber([phase], left_ui, right_ui, sigma_ui) for phase in np.atleast_1d(phase_ui)])


def opening(left_ui, right_ui, sigma_ui, target=jitter.TARGET_BER):
    """Phases either side of the best one where the bathtub crosses target, in UI."""
    middle = (left_ui + right_ui) / 2
    rate = lambda phase: jitter.ber([phase], left_ui, right_ui, sigma_ui)
    if rate(middle) > target:
        raise BudgetError(f"the bathtub stays above {target:g} at every phase")
    edges = []
    for outside in (left_ui - 10 * sigma_ui, right_ui + 10 * sigma_ui):
        inside = middle
        for _ in range(60):
            half = (inside + outside) / 2
            inside, outside = (half, outside) if rate(half) <= target else (inside, half)
        edges.append(inside)
    return edges[0], edges[1]


# ---------------------------------------------------------------------------
# Jitter tolerance
# ---------------------------------------------------------------------------
def static_error_ui(values, sign):
    """Locked sampling phase from the eye middle with the detector offset at the row's limit.

    The model adds the clock's duty-cycle error to the offset, and its loop
    settles where the detector current cancels the ctrl leakage.
    """
    ui = values["ui_s"]
    offset = sign * training.PD_OFFSET_LIMIT + values["duty_offset_s"]
    leakage = -values["leak_locked_a"] / values["kpd_a_per_rad"] / (2 * math.pi)
    return offset / ui + leakage


def sampler_tolerance(static_ui, left_ui, right_ui, sigma_ui):
    """Sinusoidal jitter in UIpp that an untracked sampler takes at the target rate.

    The tracking error of a loop with multiplier M is the jitter over M, so the
    loop's tolerance is M times this figure.
    """
    angle = 2 * np.pi * np.arange(SINE_POINTS) / SINE_POINTS
    error = static_ui + 0.5 * np.sin(angle)
    return jitter.tolerance(error, 1.0, left_ui, right_ui, sigma_ui)


def worse(tolerances):
    """Sign of the offset with the lower tolerance, and that tolerance."""
    if set(tolerances) != {+1, -1}:
        raise BudgetError("tolerances are needed for both offset signs")
    sign = min(tolerances, key=lambda key: (tolerances[key], -key))
    return sign, tolerances[sign]


def agreement(budget_uipp, bench_uipp, capped, limit=AGREEMENT):
    """Relative difference of the budget from the bench's figure, and whether it lies within limit.

    A capped bench figure is the largest amplitude at which the model held
    lock, not an estimate, so the budget may lie any way above it.
    """
    if not (math.isfinite(budget_uipp) and math.isfinite(bench_uipp)) or budget_uipp < 0 or bench_uipp < 0:
        raise BudgetError(f"tolerances {budget_uipp!r} and {bench_uipp!r} cannot be compared")
    if bench_uipp == 0.0:
        if not capped:
            raise BudgetError("the blocks bench printed a tolerance of zero that is not capped")
        return {"difference": math.inf, "within": True}
    difference = (budget_uipp - bench_uipp) / bench_uipp
    return {"difference": difference, "within": -limit <= difference <= (math.inf if capped else limit)}


# ---------------------------------------------------------------------------
# Run folder of the blocks bench
# ---------------------------------------------------------------------------
def read_numbers(path, columns):
    """Rows of a whitespace table, lines starting with # skipped; anything else fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BudgetError(f"{path} line {number}: not a number in {line!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise BudgetError(f"{path} line {number}: {line!r} is not {columns} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise BudgetError(f"{path} holds fewer than two rows")
    return np.array(rows)


def read_run(folder, corner):
    """Fitted parameters, printed figures, model eye wave and band table of a blocks run."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"run folder {folder} is missing")
    log = folder / "command.log"
    params = folder / "blocks" / "fit" / "params"
    for path in (log, params / "model.params"):
        if not path.is_file():
            raise BudgetError(f"{path} is missing, so {folder} is no run folder of the blocks bench")

    title = (params / "model.params").read_text().splitlines()[0]
    if not title.startswith(f"# fitted at {corner} "):
        raise BudgetError(f"{params / 'model.params'} was not fitted at {corner}: {title!r}")
    try:
        values = training.read_params(params)
    except (training.TrainingError, ValueError) as error:
        raise BudgetError(f"{params / 'model.params'}: {error}") from None
    needed = ("ui_s", "driver_rj_s", "vco_rj_s", "noise_v_rms", "kpd_a_per_rad", "duty_offset_s",
              "leak_locked_a", "filter_r_ohm", "filter_c_f", "filter_c2_f")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BudgetError(f"model.params has no {', '.join(missing)}")
    if not math.isclose(values["ui_s"], training.UI, rel_tol=1e-6):
        raise BudgetError(f"the run's UI of {values['ui_s']:g} s is not the lane's")

    figures = training.printed_figures(log.read_text())
    needed = ("band_long", "boost_long", "jtol_8mhz_uipp", "jtol_p5ps_uipp", "jtol_m5ps_uipp",
              "jtol_p5ps_capped", "jtol_m5ps_capped")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BudgetError(f"{log} printed no {', '.join(missing)}; did the blocks bench finish?")
    band, boost = int(figures["band_long"]), int(figures["boost_long"])
    if not (0 <= band < 8 and 0 <= boost < 8):
        raise BudgetError(f"{log} gives band {band} and boost {boost}")

    wave_folder = folder / "blocks" / "model" / f"ctle_code{boost}"
    table = read_numbers(wave_folder / "ctle.txt", 2)
    keep = np.concatenate([[True], np.diff(table[:, 0]) > 0])
    text = (wave_folder / "bits.txt").read_text().strip() if (wave_folder / "bits.txt").is_file() else ""
    if len(text) < 3 * PRBS_PERIOD or set(text) - {"0", "1"}:
        raise BudgetError(f"{wave_folder / 'bits.txt'} holds no bits of 0 and 1 over three PRBS7 periods")
    rows = read_numbers(params / f"vco_band{band}.table", 2)
    ac = folder / "blocks" / "fit" / "frontend" / f"ac{boost}.txt"
    if not ac.is_file():
        raise BudgetError(f"{ac} is missing")
    return {"folder": folder, "corner": corner, "values": values, "figures": figures,
            "band": band, "boost": boost, "t": table[keep, 0], "v": table[keep, 1],
            "bits": [int(bit) for bit in text], "band_rows": [tuple(row) for row in rows],
            "ac": ac}


def model_eye(t, v, bits, ui=training.UI):
    """Eye edges at the CTLE output, folded as the blocks bench folds them, and the folded span.

    The first PRBS7 period carries the channel delay and the start from rest,
    and the fold covers every later period but the last.
    """
    periods = len(bits) // PRBS_PERIOD - 1
    try:
        start = jitter.bit_start(t, v, ui, bits[:64], PRBS_PERIOD * ui)
        edges = jitter.eye_edges(t, v, ui, bits, start, PRBS_PERIOD * (periods - 1),
                                 margin_v=training.EYE_MARGIN_V)
    except jitter.JitterError as error:
        raise BudgetError(f"model eye: {error}") from None
    return dict(edges, start_s=start, stop_s=start + PRBS_PERIOD * (periods - 1) * ui)


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------
def budget(run):
    values, figures = run["values"], run["figures"]
    ui = values["ui_s"]
    stage = stage_of(values, run["boost"])
    found = {"band": run["band"], "boost": run["boost"]}

    # loss
    loss = loss_budget(stage)
    found.update({f"loss_{name}": value for name, value in loss.items()})
    found["loss_schematic_remaining_db"] = schematic_droop_db(run["ac"])

    # eye and random jitter
    eye = model_eye(run["t"], run["v"], run["bits"], ui)
    if eye["width"] <= 0:
        raise BudgetError(f"the model eye of boost code {run['boost']} is closed")

    # Crossing slopes are taken over the folded span alone, because the wave
    # starts from rest. The bench takes the whole wave, 0.5 % apart.
    span = (run["t"] >= eye["start_s"]) & (run["t"] <= eye["stop_s"])
    sigma_s, noise_s = training.random_jitter_s(values, stage, run["t"][span], run["v"][span])
    sigma = sigma_s / ui
    low, high = opening(eye["left"], eye["right"], sigma)
    found.update(eye_left_ui=eye["left"], eye_right_ui=eye["right"], eye_width_ui=eye["width"],
                 eye_height_mv=eye["height"] * 1e3, driver_rj_ps=values["driver_rj_s"] * 1e12,
                 vco_rj_ps=values["vco_rj_s"] * 1e12, noise_mv_rms=values["noise_v_rms"] * 1e3,
                 noise_gain=training.noise_gain(stage), noise_jitter_ps=noise_s * 1e12,
                 rj_total_ps=sigma_s * 1e12, bathtub_left_ui=low, bathtub_right_ui=high,
                 bathtub_width_ui=high - low)

    # loop
    kvco = training.local_tuning_gain(run["band_rows"])
    loop = (values["kpd_a_per_rad"], kvco, values["filter_r_ohm"], values["filter_c_f"], values["filter_c2_f"])
    found.update(kvco_hz_per_v=kvco, multiplier_8mhz=jitter.loop_multiplier(training.SJ_HZ, *loop))
    found["loop"] = loop

    # tolerance at either offset
    tolerances = {}
    for sign, label in ((+1, "p5ps"), (-1, "m5ps")):
        static = static_error_ui(values, sign)
        sampler = sampler_tolerance(static, eye["left"], eye["right"], sigma)
        tolerances[sign] = sampler * found["multiplier_8mhz"]
        found[f"static_{label}_ps"] = static * ui * 1e12
        found[f"sampler_{label}_uipp"] = sampler
        found[f"jtol_{label}_uipp"] = tolerances[sign]
    sign, found["jtol_8mhz_uipp"] = worse(tolerances)
    label = "p5ps" if sign > 0 else "m5ps"
    found["worse_offset_ps"] = sign * training.PD_OFFSET_LIMIT * 1e12
    found["sampler_uipp"] = found[f"sampler_{label}_uipp"]

    # the bench's figure, and whether its worse search was capped
    bench_sign = +1 if figures["jtol_p5ps_uipp"] <= figures["jtol_m5ps_uipp"] else -1
    capped = bool(figures[f"jtol_{'p5ps' if bench_sign > 0 else 'm5ps'}_capped"])
    found["bench_jtol_uipp"] = figures["jtol_8mhz_uipp"]
    found["bench_capped"] = int(capped)
    compared = agreement(found["jtol_8mhz_uipp"], figures["jtol_8mhz_uipp"], capped)
    found["agreement_pct"] = 100 * compared["difference"]
    found["agreement_within"] = int(compared["within"])
    return found


def tolerance_curve(found, frequency_hz):
    """Estimated tolerance over frequency, the sampler's figure times the loop's multiplier."""
    return np.array([found["sampler_uipp"] * jitter.loop_multiplier(f, *found["loop"]) for f in frequency_hz])


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(found, corner, name):
    lines = [f"Loss budget at 8 GHz, {corner}, boost code {found['boost']} ({name})",
             f"  {'':<42}{'long':>8}{'short':>8}"]
    rows = (("channel alone, 100 ohm (dB)", "loss_{}_db"),
            ("pads, 200 fF a side at both ends (dB)", "loss_{}_pads_db"),
            ("channel with pads at 1 MHz (dB)", "loss_{}_low_db"),
            ("channel with pads, 8 GHz over 1 MHz (dB)", "loss_{}_droop_db"))
    for label, key in rows:
        lines.append(f"  {label:<42}{found[key.format('long')]:8.2f}{found[key.format('short')]:8.2f}")
    boost = found["loss_ctle_boost_db"]
    lines.append(f"  {'CTLE boost, two fitted stages (dB)':<42}{boost:8.2f}{boost:8.2f}")
    lines.append(f"  {'remaining at the CTLE output (dB)':<42}{found['loss_long_remaining_db']:8.2f}"
                 f"{found['loss_short_remaining_db']:8.2f}")
    lines.append(f"  {'the same, front end AC run (dB)':<42}{found['loss_schematic_remaining_db']:8.2f}")
    lines += ["", f"Jitter budget at 8 MHz, {corner}, band {found['band']} ({name})"]
    rows = (("driver random jitter, assumed (ps rms)", f"{found['driver_rj_ps']:.3f}"),
            ("VCO random jitter, assumed (ps rms)", f"{found['vco_rj_ps']:.3f}"),
            ("input noise, assumed (mV rms)", f"{found['noise_mv_rms']:.3f}"),
            ("input noise through the CTLE (ps rms)", f"{found['noise_jitter_ps']:.3f}"),
            ("random jitter in all (ps rms)", f"{found['rj_total_ps']:.3f}"),
            ("model eye, +-10 mV (UI)", f"{found['eye_left_ui']:+.3f} to {found['eye_right_ui']:+.3f}"),
            ("bathtub at 1e-12 (UI)", f"{found['bathtub_left_ui']:+.3f} to {found['bathtub_right_ui']:+.3f}"),
            ("locked phase, offset +5 and -5 ps (ps)",
             f"{found['static_p5ps_ps']:+.2f}, {found['static_m5ps_ps']:+.2f}"),
            ("untracked sampler, +5 and -5 ps (UIpp)",
             f"{found['sampler_p5ps_uipp']:.3f}, {found['sampler_m5ps_uipp']:.3f}"),
            ("K_VCO of the band (GHz/V)", f"{found['kvco_hz_per_v'] / 1e9:.3f}"),
            ("loop multiplier at 8 MHz", f"{found['multiplier_8mhz']:.3f}"),
            ("tolerance, +5 and -5 ps (UIpp)", f"{found['jtol_p5ps_uipp']:.3f}, {found['jtol_m5ps_uipp']:.3f}"),
            ("blocks bench (UIpp)", f"{found['bench_jtol_uipp']:.3f}" + (" capped" if found["bench_capped"] else "")),
            ("budget against the bench (%)", f"{found['agreement_pct']:+.1f}, limit {100 * AGREEMENT:.0f}"))
    lines += [f"  {label:<42}{value:>16}" for label, value in rows]
    lines.append("")
    for key, value in found.items():
        if isinstance(value, (int, float)):
            lines.append(f"budget_{key} = {value:.6g}")
    return "\n".join(lines)


def plot(found, corner, name, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    left, right = found["eye_left_ui"], found["eye_right_ui"]
    sigma = found["rj_total_ps"] * 1e-12 / training.UI
    subtitle = f"{corner}, model fitted in {name}"

    # bathtub
    phase = np.linspace(left - 0.08, right + 0.08, 801)
    rate = np.clip(bathtub(phase, left, right, sigma), 1e-30, None)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogy(phase, rate, color="tab:blue")
    axes.axhline(jitter.TARGET_BER, color="grey", linestyle="--", linewidth=0.8)
    for sign, label in ((+1, "p5ps"), (-1, "m5ps")):
        axes.axvline(found[f"static_{label}_ps"] * 1e-12 / training.UI, color="tab:red", linestyle=":",
                     linewidth=0.9, label="locked phase, offset +5 and -5 ps" if sign > 0 else None)
    axes.annotate(f"{found['bathtub_width_ui']:.3f} UI at 1e-12", (0.0, jitter.TARGET_BER), xytext=(0, 6),
                  textcoords="offset points", ha="center")
    axes.set_ylim(1e-16, 1)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_xlabel("Sampling phase from the eye middle (UI)")
    axes.set_ylabel("Bit error rate")
    axes.set_title(f"Bathtub at the CTLE output, boost code {found['boost']}\n{subtitle}", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "bathtub.png")
    plt.close(figure)

    # tolerance against the mask
    frequency = np.logspace(6, 9, 121)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.loglog(frequency, tolerance_curve(found, frequency), color="tab:blue", label="budget estimate")
    axes.loglog([training.SJ_HZ], [found["bench_jtol_uipp"]], "o", color="tab:green", label="blocks bench")
    axes.loglog([training.SJ_HZ], [training.SJ_RUN_UIPP], "x", color="tab:red", markersize=9,
                label="mask, 0.5 UIpp at 8 MHz")
    axes.set_xlabel("Jitter frequency (Hz)")
    axes.set_ylabel("Sinusoidal jitter at 1e-12 (UIpp)")
    axes.set_title(f"Jitter tolerance, offset {found['worse_offset_ps']:+.0f} ps\n{subtitle}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "jtol.png")
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="loss and jitter budget from a blocks bench run folder")
    parser.add_argument("run", help="the blocks bench's folder at one corner")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--plots", help="folder for bathtub.png and jtol.png")
    parser.add_argument("--name", help="run named in the plots, the folder by default")
    options = parser.parse_args(arguments)
    name = options.name or str(options.run)
    try:
        run = read_run(options.run, options.corner)
        found = budget(run)
    except (BudgetError, training.TrainingError, jitter.JitterError, fit.FitError) as error:
        sys.stderr.write(f"budget: {error}\n")
        return 1
    print(report(found, options.corner, name))
    if options.plots:
        plot(found, options.corner, name, options.plots)
    if not found["agreement_within"]:
        sys.stderr.write(f"budget: the estimate differs from the blocks bench's by {found['agreement_pct']:+.1f} %, "
                         f"beyond {100 * AGREEMENT:.0f} %\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
