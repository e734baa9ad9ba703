#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_params.py : writes the hand-set typical parameter folder
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np

FOLDER = pathlib.Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Design targets
# ---------------------------------------------------------------------------
UI              = 62.5e-12
STEPS_PER_UI    = 16
STEP_UI         = 96
DRIVER_STEP_V   = 0.8          # change at rx_pad for the -0.8 V to +0.8 V open-circuit step
DRIVER_RAMP     = 25e-12       # 0 to 100 %, 15 ps from 20 to 80 %
CHANNEL_DELAY   = 1e-9
LOSS_DB         = {"long": 16.5, "short": 5.5}
SKIN_SHARE      = 0.4

CTLE_PEAK_DB    = [8.0 * k / 7 for k in range(8)]      # per stage, two stages alike
CTLE_HF_GAIN    = 1.4
CTLE_FP1        = 12e9
CTLE_FP2        = 30e9

CTRL_MIN        = 0.3
CTRL_MAX        = 1.5
CTRL_ROWS       = 25
BAND0_MIN_HZ    = 13.0e9
BAND_STEP       = 1.06
BAND_TUNING     = 0.17

PARAMS = [
    ("ui_s",              UI),
    ("driver_rj_s",       0.3e-12),
    ("vco_rj_s",          0.4e-12),
    ("noise_v_rms",       0.5e-3),
    ("no_input_offset_v", 0.3e-3),
    ("ctle1_vlim_v",      0.4),
    ("ctle2_vlim_v",      0.3),
    ("lim_gain",          5.6),
    ("lim_vlim_v",        0.3),
    ("lim_fp_hz",         12e9),
    ("kpd_a_per_rad",     6e-6),
    ("pd_offset_s",       0.6e-12),
    ("duty_offset_s",     0.0),
    ("pump_a",            10e-6),
    ("hold_v",            0.9),
    ("hold_r_ohm",        10e3),
    ("leak_a",            -20e-9),
    ("leak_locked_a",     -0.1e-6),
    ("filter_r_ohm",      3.3e3),
    ("filter_c_f",        20e-12),
    ("filter_c2_f",       0.3e-12),
    ("sd_assert_v",       0.10),
    ("sd_deassert_v",     0.07),
    ("ctrl_min_v",        CTRL_MIN),
    ("ctrl_max_v",        CTRL_MAX),
]


# ---------------------------------------------------------------------------
# Channel step at rx_pad
# ---------------------------------------------------------------------------
def channel_step(loss_db):
    """Skin loss as exp(-c sqrt(j f / 8 GHz)), which is causal, and dielectric
    loss as two real poles, scaled to loss_db at 8 GHz."""
    points = STEP_UI * STEPS_PER_UI
    dt = UI / STEPS_PER_UI
    size = 1 << 16
    f = np.fft.rfftfreq(size, dt)
    x = f / 8e9
    skin_db = SKIN_SHARE * loss_db
    c = skin_db / (20 * math.log10(math.e)) * math.sqrt(2.0)
    skin = np.exp(-c * np.sqrt(1j * x))
    pole_db = (1 - SKIN_SHARE) * loss_db / 2
    pole_hz = 8e9 / math.sqrt(10 ** (pole_db / 10) - 1)
    poles = 1.0 / (1 + 1j * f / pole_hz) ** 2
    ramp = np.sinc(f * DRIVER_RAMP)
    delay = np.exp(-2j * math.pi * f * CHANNEL_DELAY)
    impulse = np.fft.irfft(skin * poles * ramp * delay, size)
    step = np.cumsum(impulse)[:points]
    return DRIVER_STEP_V * step


# ---------------------------------------------------------------------------
# CTLE codes
# ---------------------------------------------------------------------------
def stage_peak_db(fz):
    def magnitude(f):
        s = 1j * f
        return abs((1 + s / fz) / ((1 + s / CTLE_FP1) * (1 + s / CTLE_FP2)))
    return 20 * math.log10(magnitude(8e9) / magnitude(0.0))


def zero_for_peak(peak_db):
    low, high = 0.1e9, CTLE_FP1
    for _ in range(100):
        middle = math.sqrt(low * high)
        if stage_peak_db(middle) > peak_db:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def ctle_rows():
    rows = []
    for code, peak in enumerate(CTLE_PEAK_DB):
        fz = zero_for_peak(peak)
        hf = abs((1 + 8j / (fz / 1e9)) / ((1 + 8j / (CTLE_FP1 / 1e9)) * (1 + 8j / (CTLE_FP2 / 1e9))))
        rows += [(f"ctle_c{code}_gain", CTLE_HF_GAIN / hf), (f"ctle_c{code}_fz_hz", fz),
                 (f"ctle_c{code}_fp1_hz", CTLE_FP1), (f"ctle_c{code}_fp2_hz", CTLE_FP2)]
    return rows


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
NOTE = ("# Hand-set from the design targets of the architecture, not fitted from a run.\n"
        "# Written by make_params.py in this folder.\n")


def main():
    lines = [NOTE] + [f"{name:<20} {value:.6g}\n" for name, value in PARAMS + ctle_rows()]
    (FOLDER / "model.params").write_text("".join(lines))
    for name, loss in LOSS_DB.items():
        step = channel_step(loss)
        (FOLDER / f"channel_{name}.step").write_text(NOTE + "".join(f"{v:.6e}\n" for v in step))
    for band in range(8):
        low = BAND0_MIN_HZ * BAND_STEP ** band
        ctrl = np.linspace(CTRL_MIN, CTRL_MAX, CTRL_ROWS)
        freq = low * (1 + BAND_TUNING * (ctrl - CTRL_MIN) / (CTRL_MAX - CTRL_MIN))
        text = "".join(f"{v:.4f} {f:.6e}\n" for v, f in zip(ctrl, freq))
        (FOLDER / f"vco_band{band}.table").write_text(NOTE + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
