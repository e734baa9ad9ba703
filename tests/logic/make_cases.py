#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py : logic bench parameter folders derived from model_typical
# ---------------------------------------------------------------------------
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_typical"

sys.path.insert(0, str(TYPICAL))

import make_params  # noqa: E402

# Every band scaled down so that band 7 tops out near 14.9 GHz
NO_BAND_SCALE = 0.65

# Bands scaled so that band 3 sits 1.25 % above 16 GHz at the hold voltage
# and band 2 4.5 % below it, so the nearest band is the one above
BAND_ABOVE_SCALE = 0.9643

# Peaking per stage (dB at 8 GHz) for the boost eyes case. Codes 0 and 1
# keep the typical values, which close the long channel's eye. Codes 2 to 7
# step by 1.32 dB, which puts the widest eye on code 5 (make logic-eyes).
BOOST_EYES_PEAK_DB = [0.0, 8.0 / 7, 2.64, 3.96, 5.28, 6.6, 7.92, 9.24]


def note(variant, rule):
    return (f"# Written by tests/logic/make_cases.py from model_typical ({variant}).\n"
            f"# {rule}\n")


def copy_files(target, header, skip=()):
    """Copies of the typical files with the header in place of their own notes."""
    target.mkdir(parents=True, exist_ok=True)
    for path in sorted(TYPICAL.iterdir()):
        if path.suffix not in (".params", ".step", ".table") or path.name in skip:
            continue
        body = "".join(line for line in path.read_text().splitlines(True) if not line.startswith("#"))
        (target / path.name).write_text(header + body)


def scaled_bands(target, variant, scale, rule):
    header = note(variant, rule)
    copy_files(target, header, skip=[f"vco_band{b}.table" for b in range(8)])
    for band in range(8):
        lines = []
        for line in (TYPICAL / f"vco_band{band}.table").read_text().splitlines():
            words = line.split("#", 1)[0].split()
            if words:
                lines.append(f"{float(words[0]):.4f} {float(words[1]) * scale:.6e}\n")
        (target / f"vco_band{band}.table").write_text(header + "".join(lines))


def boost_eyes(target):
    header = note("boost_eyes", "CTLE peaking per code changed so that code 5 matches the long channel.")
    copy_files(target, header, skip=["model.params"])
    saved = make_params.CTLE_PEAK_DB
    make_params.CTLE_PEAK_DB = BOOST_EYES_PEAK_DB
    try:
        ctle = dict(make_params.ctle_rows())
    finally:
        make_params.CTLE_PEAK_DB = saved
    lines = []
    for line in (TYPICAL / "model.params").read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        value = ctle.get(words[0], float(words[1]))
        lines.append(f"{words[0]:<20} {value:.6g}\n")
    (target / "model.params").write_text(header + "".join(lines))


def write_all(cases=CASES):
    if not (TYPICAL / "model.params").is_file():
        raise FileNotFoundError(f"{TYPICAL}/model.params is missing")
    for folder in ("model_no_band", "model_band_above", "model_boost_eyes"):
        shutil.rmtree(cases / folder, ignore_errors=True)
    scaled_bands(cases / "model_no_band", "no_band", NO_BAND_SCALE,
                 f"VCO tables scaled by {NO_BAND_SCALE}, so no band reaches 16 GHz.")
    scaled_bands(cases / "model_band_above", "band_above", BAND_ABOVE_SCALE,
                 f"VCO tables scaled by {BAND_ABOVE_SCALE}, so the band nearest 16 GHz lies above it.")
    boost_eyes(cases / "model_boost_eyes")


def main():
    try:
        write_all()
    except FileNotFoundError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
