#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed.py : block benches at the crossed corners
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "check"))

import dc_levels  # noqa: E402
import fixtures  # noqa: E402

CONFIG = ROOT / "signoff" / "remcdr.toml"
LIMITS = ROOT / "signoff" / "remcdr.limits.toml"
RESULTS = ROOT / "build" / "crossed"

# ---------------------------------------------------------------------------
# Crossed corners
# ---------------------------------------------------------------------------
# pass_fast puts fast passives under slow transistors, and pass_slow the
# reverse, because the locked corners always move them together.
CORNER_TABLE = (
    # name             MOS   res    cap    hbt    vdd   vcc    temp
    ("slow_cold_high", "ss", "wcs", "wcs", "wcs", 1.26, 2.625, -20),
    ("fast_hot_low",   "ff", "bcs", "bcs", "bcs", 1.14, 2.375, 110),
    ("pass_fast",      "ss", "bcs", "bcs", "wcs", 1.14, 2.375, 110),
    ("pass_slow",      "ff", "wcs", "wcs", "bcs", 1.26, 2.625, -20),
)

CORNERS = {name: dict(process=process, res=res, cap=cap, hbt=hbt, vdd=vdd, vcc=vcc, temp=temp)
           for name, process, res, cap, hbt, vdd, vcc, temp in CORNER_TABLE}

MODEL_SECTIONS = (
    # library     prefix  corner field
    ("cornerMOSlv", "mos", "process"),
    ("cornerMOShv", "mos", "process"),
    ("cornerRES",   "res", "res"),
    ("cornerCAP",   "cap", "cap"),
    ("cornerHBT",   "hbt", "hbt"),
    ("cornerDIO",   "dio", "process"),
)


class CrossedError(Exception):
    pass


def corner(name):
    if name not in CORNERS:
        raise CrossedError("unknown crossed corner %r (known: %s)" % (name, ", ".join(CORNERS)))
    return CORNERS[name]


# ---------------------------------------------------------------------------
# Model header, simulator set-up and cells netlist
# ---------------------------------------------------------------------------
def model_folder(pdk_root):
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def library_sections(path):
    if not path.is_file():
        raise CrossedError("%s is missing" % path)
    return {line.split()[1].lower() for line in path.read_text(errors="replace").splitlines()
            if re.match(r"\s*\.lib\s+\S+\s*$", line, re.IGNORECASE)}


def model_header(name, values, pdk_root):
    """Header in the form that signoff gives a command bench."""
    models = model_folder(pdk_root)
    lines = ["* %s" % name]
    for library, prefix, key in MODEL_SECTIONS:
        path = models / (library + ".lib")
        section = "%s_%s" % (prefix, values[key])
        if section not in library_sections(path):
            raise CrossedError("%s has no section %s" % (path, section))
        lines.append(".lib %s %s" % (path, section))
    bondpad = models / "sg13g2_bondpad.lib"
    if not bondpad.is_file():
        raise CrossedError("%s is missing" % bondpad)
    lines += [".include %s" % bondpad,
              ".option seed=1",
              ".temp %g" % values["temp"],
              ".param vdd=%g" % values["vdd"],
              ".param vcc=%g" % values["vcc"]]
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root):
    """The DC level check's set-up, with the project on the source path."""
    try:
        text = dc_levels.spiceinit(pdk_root)
    except dc_levels.CheckError as error:
        raise CrossedError(str(error)) from None
    return text + "set norefvalue\nsetcs sourcepath = ( $sourcepath '%s' )\n" % ROOT


def library_cells(config=CONFIG, root=ROOT):
    """Every library cell with its netlist, as the configuration names them."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    library = data.get("library", {})
    pattern = library.get("schematic")
    names = library.get("cells", [])
    if not pattern or not names:
        raise CrossedError("%s lists no library cells" % config)
    overrides = {entry["name"]: entry["schematic"] for entry in data.get("cell", []) if "schematic" in entry}
    cells = []
    for cell in names:
        path = root / overrides.get(cell, pattern.replace("{cell}", cell))
        if not path.is_file():
            raise CrossedError("netlist of cell %s is missing (%s); run make all" % (cell, path))
        cells.append((cell, path))
    return cells


def cells_netlist(cells):
    parts = ["* The cells of the crossed-corner run"]
    for cell, path in cells:
        parts += ["* %s" % cell, path.read_text().rstrip(), ""]
    return "\n".join(parts) + "\n"


def configured_commands(config=CONFIG):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return {entry["name"]: entry["command"] for entry in data.get("bench", []) if "command" in entry}


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
@dataclass
class Bench:
    name: str
    source: str
    command: str
    optional: bool = False


FRONTEND = ('python3 bench/frontend.py --header "$SIGNOFF_HEADER" --cells "$SIGNOFF_NETLIST"'
            ' --workdir "$SIGNOFF_DIR/boost"')

BENCHES = (
    #     name         source                command                                  optional
    Bench("core",      "bench/core.py",      "python3 bench/core.py"),
    Bench("frontend",  "bench/frontend.py",  FRONTEND),
    Bench("vco",       "bench/vco.py",       "python3 bench/vco.py",                  True),
    Bench("deser",     "bench/deser.py",     "python3 bench/deser.py",                True),
    Bench("dc_levels", "check/dc_levels.py", "python3 check/crossed.py dc-levels",    True),
)


@dataclass
class Outcome:
    bench: str
    corner: str
    state: str                      # ran, failed or absent
    figures: dict = field(default_factory=dict)
    message: str = ""
    cpu_s: float = math.nan
    folder: Path = None


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Every `name = number` line, each name with all of its values."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise CrossedError("non-finite figure: %s" % line.strip())
        figures.setdefault(match.group(1), []).append(value)
    return figures


def environment(name, values, header, netlist, folder, init_folder, pdk_root):
    # SIGNOFF_SEED is left empty as in a nominal signoff run, because the
    # header carries the fixed seed.
    return dict(os.environ,
                PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1",
                SPICE_USERINIT_DIR=str(init_folder),
                SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER=name, SIGNOFF_PROCESS=values["process"],
                SIGNOFF_RES=values["res"], SIGNOFF_CAP=values["cap"], SIGNOFF_HBT=values["hbt"],
                SIGNOFF_VDD="%g" % values["vdd"], SIGNOFF_VCC="%g" % values["vcc"],
                SIGNOFF_TEMP="%g" % values["temp"], SIGNOFF_SEED="")


def run_bench(bench, name, values, workdir, pdk_root, root=ROOT, cells=None):
    """One bench at one corner; any failure to run comes back as state failed."""
    folder = Path(workdir) / name / bench.name
    outcome = Outcome(bench.name, name, "failed", folder=folder)
    if not (root / bench.source).is_file():
        if bench.optional:
            outcome.state, outcome.message = "absent", "%s not built" % bench.source
        else:
            outcome.message = "%s is missing" % bench.source
        return outcome

    # Set-up
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        init_folder = Path(workdir) / name / "spice"
        init_folder.mkdir(parents=True, exist_ok=True)
        (init_folder / ".spiceinit").write_text(spiceinit(pdk_root))
        header = folder / "header.spice"
        header.write_text(model_header(name, values, pdk_root))
        netlist = folder / "cells.spice"
        netlist.write_text(cells_netlist(cells if cells is not None else library_cells(root=root)))
    except (CrossedError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        outcome.message = "set-up failed: %s" % error
        return outcome
    env = environment(name, values, header, netlist, folder, init_folder, pdk_root)

    # Run
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench.command], cwd=root, env=env,
                              capture_output=True, text=True)
    except OSError as error:
        outcome.message = "could not start: %s" % error
        return outcome
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    outcome.cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (folder / "command.log").write_text("$ %s\n%s\n--- stderr\n%s" % (bench.command, done.stdout, done.stderr))

    # Figures
    try:
        outcome.figures = parse_figures(done.stdout)
    except CrossedError as error:
        outcome.message = str(error)
        return outcome
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        outcome.message = "exit %d: %s" % (done.returncode, last[:300])
    elif not outcome.figures:
        outcome.message = "printed no figures"
    else:
        outcome.state = "ran"
    return outcome


# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def value_name(self):
        return self.figure.split(".", 1)[1]

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append("min %g" % self.low)
        if self.high is not None:
            parts.append("max %g" % self.high)
        return " ".join(parts) + (" stretch" if self.stretch else "")

    def worst(self, values):
        return min(values) if self.low is not None else max(values)

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def crossed_rows(path=LIMITS):
    """Rows that hold at every corner. Rows named for some corners or for
    mismatch samples do not apply at a crossed corner."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    for entry in data.get("spec", []):
        if "corners" in entry or "samples" in entry:
            continue
        if "." not in entry.get("figure", ""):
            raise CrossedError("row %s has no bench in its figure" % entry.get("name"))
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        bool(entry.get("stretch", False))))
    return rows


# The DC level check has its own rules, judged as a count of violations.
LEVEL_RULE = "violations"


def level_rows(cells):
    return [Row("level rule", "dc_levels.%s.%s" % (cell, LEVEL_RULE), high=0) for cell in cells]


def judge(row, outcome):
    """Value and verdict of one row in one outcome.

    A run that failed part way still shows the figures it printed, because
    the DC level check goes on to the next cell after one that fails.
    """
    if outcome.state == "absent":
        return "", "not built"
    values = outcome.figures.get(row.value_name)
    if not values:
        return "", "FAIL"
    value = row.worst(values)
    if row.holds(value):
        return "%.4g" % value, "pass"
    return "%.4g" % value, "stretch miss" if row.stretch else "MISS"


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def table(outcomes, rows, corner_names):
    by_key = {(outcome.bench, outcome.corner): outcome for outcome in outcomes}
    benches = list(dict.fromkeys(outcome.bench for outcome in outcomes))
    head = ["bench", "figure", "row", "limit"] + list(corner_names)
    lines = [head]
    for bench in benches:
        status = [bench, "run", "", ""]
        cpu = [bench, "cpu_s", "", ""]
        for name in corner_names:
            outcome = by_key.get((bench, name))
            status.append(outcome.state if outcome else "")
            cpu.append("%.0f" % outcome.cpu_s if outcome and math.isfinite(outcome.cpu_s) else "")
        lines += [status, cpu]
        judged = set()
        for row in rows:
            if row.bench != bench:
                continue
            judged.add(row.value_name)
            line = [bench, row.value_name, row.name, row.limit()]
            for name in corner_names:
                outcome = by_key.get((bench, name))
                value, verdict = judge(row, outcome) if outcome else ("", "")
                line.append(("%s %s" % (value, verdict)).strip())
            lines.append(line)
        extra = sorted({figure for name in corner_names
                        for figure in (by_key[(bench, name)].figures if (bench, name) in by_key else {})
                        if figure not in judged})
        for figure in extra:
            line = [bench, figure, "", ""]
            for name in corner_names:
                values = by_key[(bench, name)].figures.get(figure) if (bench, name) in by_key else None
                line.append(", ".join("%.4g" % value for value in values) if values else "")
            lines.append(line)

    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    text = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |" for line in lines]
    text.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(text) + "\n"


def report(outcomes, rows, corner_names):
    text = [table(outcomes, rows, corner_names)]
    problems = [outcome for outcome in outcomes if outcome.state == "failed"]
    for outcome in problems:
        text.append("FAILED %s at %s: %s (see %s)" % (outcome.bench, outcome.corner, outcome.message,
                                                       outcome.folder))
    return "\n".join(text) + ("\n" if problems else "")


# ---------------------------------------------------------------------------
# DC level check at one corner
# ---------------------------------------------------------------------------
def dc_levels_main():
    """The DC level check of every fixture cell at the corner in SIGNOFF_*, one run at a time."""
    try:
        name = os.environ["SIGNOFF_CORNER"]
        values = dict(process=os.environ["SIGNOFF_PROCESS"], res=os.environ["SIGNOFF_RES"],
                      cap=os.environ["SIGNOFF_CAP"], hbt=os.environ["SIGNOFF_HBT"],
                      vdd=float(os.environ["SIGNOFF_VDD"]), vcc=float(os.environ["SIGNOFF_VCC"]),
                      temp=float(os.environ["SIGNOFF_TEMP"]))
        workdir, pdk_root = Path(os.environ["SIGNOFF_DIR"]), os.environ["PDK_ROOT"]
    except (KeyError, ValueError) as error:
        print("dc level check: corner settings missing or garbled (%s)" % error, file=sys.stderr)
        return 1

    failed = 0
    for cell in fixtures.ORDER:
        try:
            parts = [dc_levels.run_cell(cell, name, values, en, workdir, pdk_root) for en in (1, 0)]
        except dc_levels.CheckError as error:
            failed += 1
            print("dc level check: %s failed: %s" % (cell, error), file=sys.stderr)
            continue
        # A cell without thin-oxide devices, tails or HBTs has no figure of that kind.
        summary = dc_levels.merge(parts)
        for label, value in (("lv_pair_v", summary.worst_pair), ("tail_vds_v", summary.tail_vds),
                             ("vbc_v", summary.vbc), ("vce_v", summary.vce)):
            if math.isfinite(value):
                print("%s.%s = %.4f" % (cell, label, value))
        worst = dc_levels.worst_each(summary.violations)
        print("%s.%s = %d" % (cell, LEVEL_RULE, len(worst)))
        for violation in worst:
            print("VIOLATION %s %s" % (cell, violation.text))
    return 1 if failed else 0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["dc-levels"]:
        return dc_levels_main()

    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--benches", nargs="+", default=[bench.name for bench in BENCHES])
    parser.add_argument("--workdir", default=str(RESULTS))
    args = parser.parse_args(argv)

    known = {bench.name: bench for bench in BENCHES}
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        chosen = {name: corner(name) for name in args.corners}
        unknown = [name for name in args.benches if name not in known]
        if unknown:
            raise CrossedError("unknown bench %s (known: %s)" % (" ".join(unknown), ", ".join(known)))
        if not pdk_root:
            raise CrossedError("PDK_ROOT is not set")
        rows = crossed_rows()
        commands = configured_commands()
        cells = library_cells()
    except (CrossedError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print("crossed: %s" % error)
        return 1

    # A bench registered for signoff runs here with the same command.
    benches = [Bench(name, known[name].source, commands.get(name, known[name].command), known[name].optional)
               for name in args.benches]

    outcomes = []
    workdir = Path(args.workdir)
    for name, values in chosen.items():
        for bench in benches:
            print("crossed: %s at %s" % (bench.name, name), flush=True)
            outcome = run_bench(bench, name, values, workdir, pdk_root, cells=cells)
            outcomes.append(outcome)
            if outcome.state == "failed":
                print("crossed: %s at %s failed: %s" % (bench.name, name, outcome.message), flush=True)

    if "dc_levels" in args.benches:
        rows += level_rows(fixtures.ORDER)
    text = report(outcomes, rows, list(chosen))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "results.md").write_text(text)
    print(text, end="")
    failed = sum(outcome.state == "failed" for outcome in outcomes)
    print("crossed: %d runs, %d could not run; table in %s" % (len(outcomes), failed, workdir / "results.md"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
