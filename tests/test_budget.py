# ---------------------------------------------------------------------------
# test_budget.py : loss and jitter budget script
# ---------------------------------------------------------------------------
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "budget"))
sys.path.insert(0, str(ROOT / "channel"))

import budget  # noqa: E402
import jitter  # noqa: E402
import plot_loss  # noqa: E402
import training  # noqa: E402
from budget import BudgetError  # noqa: E402

EXCERPT = ROOT / "tests" / "cases" / "budget" / "slow_cold"
CORNER = "slow_cold"

# Known answers
#   bathtub, edges +-0.4 UI, sigma 0.02 UI, half the bits switching
#     rate at 0.3 UI:   0.5 Q(5)                     = 1.4333e-7
#     width at 1e-12:   0.8 - 2 (0.02) Q^-1(2e-12)   = 0.8 - 2 (0.02) 6.9372
#   one pad of 200 fF on 50 ohm at 8 GHz: 10 log(1 + (w C Z0 / 2)^2)
RATE_AT_03 = 1.4333e-7
Q_2E12 = 6.9372
PAD_DB = 0.26601


@pytest.fixture(scope="module")
def excerpt():
    run = budget.read_run(EXCERPT, CORNER)
    return run, budget.budget(run)


@pytest.fixture
def copy(tmp_path):
    target = tmp_path / CORNER
    shutil.copytree(EXCERPT, target)
    return target


# ---------------------------------------------------------------------------
# Bathtub
# ---------------------------------------------------------------------------
def test_bathtub_of_a_known_eye():
    rate = budget.bathtub([0.3, 0.0, -0.3], -0.4, 0.4, 0.02)
    assert rate[0] == pytest.approx(RATE_AT_03, rel=0.01)
    assert rate[2] == pytest.approx(RATE_AT_03, rel=0.01)
    assert rate[1] < 1e-40


def test_bathtub_width_at_1e12():
    low, high = budget.opening(-0.4, 0.4, 0.02)
    assert low == pytest.approx(-0.4 + 0.02 * Q_2E12, abs=1e-4)
    assert high == pytest.approx(0.4 - 0.02 * Q_2E12, abs=1e-4)
    assert high - low == pytest.approx(0.5225, abs=2e-4)


def test_bathtub_of_a_lopsided_eye_sits_toward_its_wider_side():
    # the right edge is 0.1 UI away, the left 0.5 UI
    rate = budget.bathtub([0.1, -0.1], -0.4, 0.2, 0.02)
    assert rate[0] == pytest.approx(RATE_AT_03, rel=0.01)
    assert rate[1] < 1e-40
    low, high = budget.opening(-0.4, 0.2, 0.02)
    assert high == pytest.approx(0.2 - 0.02 * Q_2E12, abs=1e-4)
    assert low == pytest.approx(-0.4 + 0.02 * Q_2E12, abs=1e-4)


def test_bathtub_with_swapped_edges_fails():
    with pytest.raises(jitter.JitterError):
        budget.bathtub([0.0], 0.4, -0.4, 0.02)


def test_closed_bathtub_fails():
    with pytest.raises(BudgetError):
        budget.opening(-0.05, 0.05, 0.02)


# ---------------------------------------------------------------------------
# Jitter tolerance
# ---------------------------------------------------------------------------
def test_sampler_tolerance_of_a_quiet_eye_is_twice_the_margin():
    assert budget.sampler_tolerance(0.0, -0.3, 0.3, 1e-6) == pytest.approx(0.6, rel=0.005)
    assert budget.sampler_tolerance(0.1, -0.5, 0.3, 1e-6) == pytest.approx(0.4, rel=0.005)
    assert budget.sampler_tolerance(-0.1, -0.5, 0.3, 1e-6) == pytest.approx(0.8, rel=0.005)


def test_random_jitter_takes_its_share_of_the_margin():
    found = budget.sampler_tolerance(0.0, -0.3, 0.3, 0.01)
    assert 2 * (0.3 - Q_2E12 * 0.01) < found < 0.6 - 2 * 5 * 0.01


def test_locked_phase_follows_the_offset_and_the_leakage():
    values = {"ui_s": 62.5e-12, "duty_offset_s": 0.0, "leak_locked_a": 0.0, "kpd_a_per_rad": 5e-6}
    assert budget.static_error_ui(values, +1) == pytest.approx(0.08)
    assert budget.static_error_ui(values, -1) == pytest.approx(-0.08)

    # a current drawn from ctrl is made up by the detector, so the lock moves late
    values.update(duty_offset_s=0.5e-12, leak_locked_a=-1e-8)
    leak = 1e-8 / 5e-6 / (2 * math.pi)
    assert budget.static_error_ui(values, +1) == pytest.approx(0.088 + leak)
    assert budget.static_error_ui(values, -1) == pytest.approx(-0.072 + leak)


def test_worse_offset_in_either_order():
    assert budget.worse({+1: 1.2, -1: 1.5}) == (+1, 1.2)
    assert budget.worse({+1: 1.5, -1: 1.2}) == (-1, 1.2)
    with pytest.raises(BudgetError):
        budget.worse({+1: 1.2})


def test_agreement_with_the_bench():
    assert budget.agreement(2.0, 1.8, False)["within"]
    assert budget.agreement(2.0, 1.8, False)["difference"] == pytest.approx(0.1111, abs=1e-4)
    assert not budget.agreement(2.4, 1.8, False)["within"]
    assert not budget.agreement(1.2, 1.8, False)["within"]
    assert not budget.agreement(3.6, 1.8, False)["within"]
    assert not budget.agreement(0.9, 1.8, False)["within"]


def test_agreement_with_a_capped_bench_figure_is_one_sided():
    assert budget.agreement(2.4, 1.8, True)["within"]
    assert not budget.agreement(1.2, 1.8, True)["within"]
    assert budget.agreement(0.3, 0.0, True)["within"]


def test_agreement_rejects_unusable_figures():
    with pytest.raises(BudgetError):
        budget.agreement(1.0, 0.0, False)
    with pytest.raises(BudgetError):
        budget.agreement(float("nan"), 1.8, False)


# ---------------------------------------------------------------------------
# Loss
# ---------------------------------------------------------------------------
def test_pad_loss_at_8ghz():
    pad = budget.pad_network(budget.frequencies(1e6, 8e9))
    assert budget.insertion_loss_db(pad)[1] == pytest.approx(PAD_DB, rel=0.005)
    assert budget.insertion_loss_db(budget.pad_network(budget.frequencies(8e9), 100e-15))[0] < PAD_DB / 3


def test_channel_half_circuit_matches_the_mixed_mode_network():
    frequency = skrf.Frequency.from_f([8e9], unit="Hz")
    for name, target in (("long", 16.0), ("short", 5.0)):
        half = budget.insertion_loss_db(budget.channel_network(name, frequency))[0]
        mixed = -20 * np.log10(abs(plot_loss.differential_network(name, frequency).s[0, 1, 0]))
        assert half == pytest.approx(mixed, abs=0.01)
        assert half == pytest.approx(target, abs=0.1)


def test_ctle_boost_of_a_known_stage():
    stage = {"gain": 0.5, "fz_hz": 1e9, "fp1_hz": 1e13, "fp2_hz": 1e14}
    assert budget.ctle_boost_db(stage) == pytest.approx(36.26, abs=0.02)
    flat = {"gain": 0.5, "fz_hz": 1e9, "fp1_hz": 1e9, "fp2_hz": 1e14}
    assert budget.ctle_boost_db(flat) == pytest.approx(0.0, abs=0.01)


def write_ac(path, frequency, ctle_over_drive):
    columns = [frequency]
    for value in (np.ones_like(frequency, dtype=complex), 0.5 * ctle_over_drive, ctle_over_drive,
                  ctle_over_drive, ctle_over_drive):
        columns += [value.real, value.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def test_front_end_droop_of_a_known_pole(tmp_path):
    frequency = np.logspace(6, 10, 81)
    write_ac(tmp_path / "ac.txt", frequency, 1 / (1 + 1j * frequency / 8e9))
    assert budget.schematic_droop_db(tmp_path / "ac.txt") == pytest.approx(3.010, abs=0.01)


def test_garbled_front_end_run_fails(tmp_path):
    frequency = np.logspace(6, 10, 81)
    write_ac(tmp_path / "ac.txt", frequency, 1 / (1 + 1j * frequency / 8e9))
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(training.TrainingError):
        budget.schematic_droop_db(tmp_path / "ac.txt")


# ---------------------------------------------------------------------------
# Excerpt of a fitted run against the blocks bench's printed figures
# ---------------------------------------------------------------------------
def test_excerpt_eye_and_random_jitter_agree_with_the_bench(excerpt):
    run, found = excerpt
    printed = run["figures"]
    assert found["boost"] == printed["boost_long"] == 4
    assert found["eye_width_ui"] == pytest.approx(printed["model_eye_c4_width_ui"], abs=1e-6)
    assert found["eye_height_mv"] == pytest.approx(printed["model_eye_c4_height_mv"], rel=1e-4)
    assert found["noise_jitter_ps"] == pytest.approx(printed["noise_jitter_ps"], rel=0.01)
    assert found["rj_total_ps"] == pytest.approx(printed["rj_total_ps"], rel=0.002)


def test_excerpt_loop_agrees_with_the_bench(excerpt):
    run, found = excerpt
    printed = run["figures"]
    assert found["band"] == printed["band_long"] == 6
    assert found["kvco_hz_per_v"] == pytest.approx(printed["kvco_hz_per_v"], rel=0.001)
    assert found["multiplier_8mhz"] == pytest.approx(printed["loop_multiplier_8mhz"], rel=0.001)


def test_excerpt_tolerance_agrees_with_the_bench(excerpt):
    # The bench scales the whole tracking error of its model run with the
    # amplitude, random part included, so it reads 17.7 % below the budget here.
    run, found = excerpt
    printed = run["figures"]
    assert found["worse_offset_ps"] == pytest.approx(5.0)
    assert printed["jtol_p5ps_uipp"] < printed["jtol_m5ps_uipp"]
    assert found["jtol_p5ps_uipp"] < found["jtol_m5ps_uipp"]
    assert found["bench_jtol_uipp"] == printed["jtol_8mhz_uipp"]
    assert found["agreement_within"] == 1
    assert found["agreement_pct"] == pytest.approx(17.7, abs=1.0)
    assert found["jtol_8mhz_uipp"] == pytest.approx(2.119, abs=0.01)


def test_excerpt_loss_budget(excerpt):
    _, found = excerpt
    assert found["loss_long_db"] == pytest.approx(16.0, abs=0.1)
    assert found["loss_short_db"] == pytest.approx(5.0, abs=0.1)
    assert 0.5 < found["loss_long_pads_db"] < 0.8
    assert found["loss_long_remaining_db"] == pytest.approx(
        found["loss_long_droop_db"] - found["loss_ctle_boost_db"])

    # the fitted stages against the AC run of the front end they were fitted to
    assert found["loss_long_remaining_db"] == pytest.approx(found["loss_schematic_remaining_db"], abs=0.5)


def test_plots_are_small(excerpt, tmp_path):
    _, found = excerpt
    budget.plot(found, CORNER, "excerpt", tmp_path)
    for name in ("bathtub.png", "jtol.png"):
        assert 10e3 < (tmp_path / name).stat().st_size < 150e3


def test_command_line_prints_the_budget(capsys):
    assert budget.main([str(EXCERPT), "--corner", CORNER]) == 0
    printed = training.printed_figures(capsys.readouterr().out)
    assert printed["budget_jtol_8mhz_uipp"] == pytest.approx(2.119, abs=0.01)


# ---------------------------------------------------------------------------
# Missing and garbled run folders
# ---------------------------------------------------------------------------
def test_missing_run_folder_fails(tmp_path, capsys):
    assert budget.main([str(tmp_path / "nothing"), "--corner", CORNER]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_parameters_fail(copy):
    (copy / "blocks" / "fit" / "params" / "model.params").unlink()
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)


def test_missing_parameter_fails(copy):
    path = copy / "blocks" / "fit" / "params" / "model.params"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("kpd_a_per_rad")))
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)


def test_other_corner_fails(copy):
    with pytest.raises(BudgetError):
        budget.read_run(copy, "typical")


def test_unfinished_bench_log_fails(copy):
    path = copy / "command.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("jtol_8mhz_uipp")))
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)


def test_garbled_wave_fails(copy):
    path = copy / "blocks" / "model" / "ctle_code4" / "ctle.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)
    lines[200] = lines[200].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)


def test_missing_wave_or_band_table_fails(copy):
    (copy / "blocks" / "fit" / "params" / "vco_band6.table").unlink()
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)
    shutil.rmtree(copy / "blocks" / "model")
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)


def test_missing_front_end_run_fails(copy):
    (copy / "blocks" / "fit" / "frontend" / "ac4.txt").unlink()
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)


def test_garbled_bits_fail(copy):
    (copy / "blocks" / "model" / "ctle_code4" / "bits.txt").write_text("0101x\n")
    with pytest.raises(BudgetError):
        budget.read_run(copy, CORNER)


def test_bench_figure_twice_too_high_fails(copy, capsys):
    path = copy / "command.log"
    text = path.read_text()
    for name in ("jtol_8mhz_uipp", "jtol_p5ps_uipp"):
        text = text.replace(f"{name} = 1.79987", f"{name} = 3.59974")
    path.write_text(text)
    assert budget.main([str(copy), "--corner", CORNER]) == 1
    assert "differs from the blocks bench" in capsys.readouterr().err
