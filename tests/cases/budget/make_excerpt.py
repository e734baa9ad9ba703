#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_excerpt.py : budget inputs cut from a blocks bench run folder
# ---------------------------------------------------------------------------
import argparse
import math
import pathlib
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "budget"))

import budget  # noqa: E402
import jitter  # noqa: E402
import training  # noqa: E402

UI = training.UI


def copy(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="cut the budget's inputs from a blocks bench run folder")
    parser.add_argument("run")
    parser.add_argument("--corner", required=True, choices=budget.CORNERS)
    parser.add_argument("--name", required=True, help="the run, as the header lines name it")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent))
    options = parser.parse_args(arguments)
    source = pathlib.Path(options.run)
    target = pathlib.Path(options.out) / options.corner
    run = budget.read_run(source, options.corner)
    if target.exists():
        shutil.rmtree(target)

    # printed figures only, the bench's free text left out
    log = [line for line in (source / "command.log").read_text().splitlines()
           if training.printed_figures(line)]
    header = (f"# cut by tests/cases/budget/make_excerpt.py from the blocks bench at {options.corner}, "
              f"{options.name}")
    target.mkdir(parents=True)
    (target / "command.log").write_text("\n".join([header] + log) + "\n")

    params = pathlib.Path("blocks", "fit", "params")
    wave = pathlib.Path("blocks", "model", f"ctle_code{run['boost']}")
    ac = pathlib.Path("blocks", "fit", "frontend", f"ac{run['boost']}.txt")
    for name in (params / "model.params", params / f"vco_band{run['band']}.table", wave / "bits.txt", ac):
        copy(source / name, target / name)

    # The wave is cut to the span that the bit search and the fold read,
    # so the excerpt must give the same budget as the whole run.
    start = jitter.bit_start(run["t"], run["v"], UI, run["bits"][:64], budget.PRBS_PERIOD * UI)
    periods = len(run["bits"]) // budget.PRBS_PERIOD - 1
    first = (budget.PRBS_PERIOD - 2) * UI
    last = start + (budget.PRBS_PERIOD * (periods - 1) + 2) * UI
    lines = (source / wave / "ctle.txt").read_text().splitlines()
    times = np.array([float(line.split()[0]) for line in lines])
    kept = [line for line, time in zip(lines, times) if first <= time <= last]
    (target / wave / "ctle.txt").write_text("\n".join([header] + kept) + "\n")

    whole = budget.budget(run)
    cut = budget.budget(budget.read_run(target, options.corner))
    for name, value in whole.items():
        if isinstance(value, float) and not math.isclose(value, cut[name], rel_tol=1e-9, abs_tol=1e-12):
            raise SystemExit(f"the excerpt gives {name} = {cut[name]!r} against {value!r} for the whole run")
    print(f"excerpt of {source} written to {target}, {len(kept)} of {len(lines)} wave lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
