#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# resistor_rules.py : resistor width and length against the kit rules
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dc_levels  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc")

# model    width rule  length rule
RULES = {
    "rppd":  ("Rppd.a", "Rppd.e"),
    "rsil":  ("Rsil.a", "Rsil.f"),
    "rhigh": ("Rhi.a",  "Rhi.f"),
}
RULE_LINE = re.compile(r'output\("(R\w+\.\w)",\s*"Min\.[^"]*?=\s*([0-9.]+)"\)')
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class RuleError(Exception):
    pass


def kit_minima(deck_text):
    """{model: (min width, min length)} in metres from the kit's DRC deck."""
    found = {name: float(value) * 1e-6 for name, value in RULE_LINE.findall(deck_text)}
    minima = {}
    for model, (width_rule, length_rule) in RULES.items():
        missing = [rule for rule in (width_rule, length_rule) if rule not in found]
        if missing:
            raise RuleError("the kit's DRC deck gives no %s" % " ".join(missing))
        minima[model] = (found[width_rule], found[length_rule])
    return minima


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([munp]?)", text.strip().lower())
    if not match:
        raise RuleError("cannot read %r as a size" % text)
    try:
        return float(match.group(1)) * UNITS[match.group(2)]
    except ValueError:
        raise RuleError("cannot read %r as a size" % text) from None


def resistors(text, source):
    """(source, instance, model, w, l) of every kit resistor in netlist text."""
    found = []
    for line in dc_levels.logical_lines(text.lower()):
        tokens = line.split()
        if not tokens[0].startswith("x"):
            continue
        plain = [t for t in tokens[1:] if "=" not in t]
        if not plain or plain[-1] not in RULES:
            continue
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        if "w" not in params or "l" not in params:
            raise RuleError("%s %s: %s without w and l" % (source, tokens[0], plain[-1]))
        found.append((source, tokens[0], plain[-1], number(params["w"]), number(params["l"])))
    return found


def violations(found, minima):
    problems = []
    for source, instance, model, width, length in found:
        min_width, min_length = minima[model]
        width_rule, length_rule = RULES[model]
        if width < min_width * (1 - 1e-9):
            problems.append("%s %s: %s w=%.3g um below %.2f um (%s)"
                            % (source, instance, model, width * 1e6, min_width * 1e6, width_rule))
        if length < min_length * (1 - 1e-9):
            problems.append("%s %s: %s l=%.3g um below %.2f um (%s)"
                            % (source, instance, model, length * 1e6, min_length * 1e6, length_rule))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="resistor sizes of every netlist against the kit rules")
    parser.add_argument("netlists", nargs="*")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("resistor rules: PDK_ROOT is not set")
        return 1
    paths = [Path(p) for p in args.netlists] or sorted((ROOT / "build" / "cells").glob("*.spice")) + \
        sorted((ROOT / "netlist").glob("*.spice"))
    if not paths:
        print("resistor rules: no netlists (run make cells first)")
        return 1
    try:
        minima = kit_minima((Path(pdk_root) / DECK).read_text())
        found = []
        for path in paths:
            found += resistors(path.read_text(), path.name)
    except (OSError, RuleError) as error:
        print("resistor rules: %s" % error)
        return 1
    for model, (width, length) in sorted(minima.items()):
        print("%s_min_w_um = %.2f" % (model, width * 1e6))
        print("%s_min_l_um = %.2f" % (model, length * 1e6))
    problems = violations(found, minima)
    for line in problems:
        print("VIOLATION " + line)
    shortest = min((entry[4] for entry in found), default=float("nan"))
    print("resistors_checked = %d" % len(found))
    print("shortest_l_um = %.3f" % (shortest * 1e6))
    print("resistor rules: %d resistors in %d netlists, %d violations" % (len(found), len(paths), len(problems)))
    return 1 if problems or not found else 0


if __name__ == "__main__":
    sys.exit(main())
