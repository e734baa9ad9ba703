#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thermal.py : npn13G2 temperature rise by electrothermal fixed point
# ---------------------------------------------------------------------------
import argparse
import ast
import math
import operator
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import spice  # noqa: E402

# ---------------------------------------------------------------------------
# Iteration limits
# ---------------------------------------------------------------------------
STEPS       = 10           # operating points at most
TOLERANCE   = 0.1          # K, largest change of the last step
SECANT_SPAN = 0.5          # K, least change that a secant gain is taken from

# The operating point puts the internal node of the channel's lossless line
# anywhere within about 2 mV, which moves the CTLE power by up to 0.5 % from
# one step to the next, so the rises settle to 0.1 K and not finer.

# Only the HBT self-heats in this kit. The sg13_lv and sg13_hv MOSFETs are
# PSP 103.6 with no thermal node, so they keep the corner temperature.
DEVICE      = "npn13g2"


class ThermalError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "mil": 25.4e-6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix; None where it is not a plain number."""
    found = NUMBER.match(text.strip().strip("'{}"))
    if not found:
        return None
    value = float(found.group(1))
    if found.group(2):
        value *= SUFFIX[found.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", raw)[0].rstrip()
        if line.lstrip().startswith("+"):
            if not lines:
                raise ThermalError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


INCLUDE = re.compile(r"""(?i)^\.include\s+["']?([^"'\s]+)["']?\s*$""")
LIBRARY = re.compile(r"""(?i)^\.lib\s+["']?([^"'\s]+)["']?\s+(\S+)\s*$""")


def deck_lines(deck_text, folder):
    """Logical lines of a deck and every file it includes, with the .lib references it makes.

    Include paths are taken relative to the including file, and the deck
    itself is read as if it sat in folder, where ngspice runs it.
    """
    lines, libraries, seen = [], [], set()

    def read(text, place, depth):
        if depth > 20:
            raise ThermalError("includes nest deeper than 20 files")
        for line in logical_lines(text):
            included = INCLUDE.match(line)
            library = LIBRARY.match(line)
            if included:
                path = (place / included.group(1)).resolve()
                if not path.is_file():
                    raise ThermalError(f"included file {path} is missing")
                if path not in seen:
                    seen.add(path)
                    read(path.read_text(errors="replace"), path.parent, depth + 1)
            elif library:
                libraries.append(((place / library.group(1)).resolve(), library.group(2).lower()))
            else:
                lines.append(line)

    read(deck_text, pathlib.Path(folder).resolve(), 0)
    return lines, libraries


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


TOKEN = re.compile(r"\S+=\{[^}]*\}|\S+='[^']*'|\S+")


def split_instance(line):
    """Name, subcircuit and parameters of an X line."""
    words = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not plain:
        raise ThermalError(f"instance without a subcircuit: {line!r}")
    return words[0].lower(), plain[-1].lower(), parameters(words[1:])


def hierarchy(lines):
    """Instances of every subcircuit, with the top level under ''."""
    cells, current = {"": []}, ""
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current:
                raise ThermalError(f"nested .subckt {line.split()[1]} inside {current}")
            current = line.split()[1].lower()
            cells[current] = []
        elif word == ".ends":
            current = ""
        elif word[0] == "x":
            cells[current].append(split_instance(line))
    return cells


def instance_count(lines, kind=DEVICE):
    """Instance lines of subcircuit kind in every subcircuit, used or not.

    A subcircuit defined twice counts twice, as the sign-off netlist repeats
    pd_core's leaves after the leaves themselves.
    """
    return sum(split_instance(line)[1] == kind for line in lines if line.split()[0].lower()[0] == "x")


def devices(lines, kind=DEVICE):
    """Every instance of subcircuit kind below the top level: {path: parameters}."""
    cells = hierarchy(lines)
    found = {}

    def walk(cell, prefix, depth):
        if depth > 30:
            raise ThermalError(f"subcircuit {cell} nests deeper than 30 levels")
        for name, target, values in cells.get(cell, []):
            path = prefix + name
            if target == kind:
                found[path] = values
            elif target in cells:
                walk(target, path + ".", depth + 1)

    walk("", "", 0)
    return found


# ---------------------------------------------------------------------------
# Kit model card
# ---------------------------------------------------------------------------
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Value of a kit parameter expression of numbers, names, + - * / and **.

    names maps a lower-case name to its value, or is a function that gives it.
    """
    text = expression.strip().strip("'{}").replace("^", "**")
    lookup = names if callable(names) else None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if lookup is not None:
                return lookup(node.id.lower())
            if node.id.lower() not in names:
                raise ThermalError(f"unknown name {node.id} in {expression!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ThermalError(f"cannot evaluate {expression!r}")

    try:
        return value(ast.parse(text, mode="eval"))
    except (SyntaxError, ZeroDivisionError, OverflowError) as error:
        raise ThermalError(f"cannot evaluate {expression!r} ({error})") from None


class Card:
    """The npn13G2 subcircuit of the kit: its defaults, thermal resistance and transistor."""

    def __init__(self, lines, source):
        head = lines[0].split()
        self.source = source
        self.ports = len([word for word in head[2:] if "=" not in word])
        self.defaults, self.rth, self.element = [], None, None
        for line in lines[1:]:
            word = line.split()[0].lower()
            if word == ".param":
                self.defaults += [word for word in TOKEN.findall(re.sub(r"\s*=\s*", "=", line))[1:] if "=" in word]
            elif word == ".model":
                found = re.search(r"(?i)\brth\s*=\s*('[^']*'|\{[^}]*\}|\S+)", line)
                self.rth = found.group(1) if found else self.rth
            elif word[0] == "q" and self.element is None:
                self.element = word
        if self.rth is None or self.element is None:
            raise ThermalError(f"the npn13G2 subcircuit in {source} has no rth or no transistor")

    def resistance(self, values):
        """Thermal resistance in K/W of one instance at area factor 1, with self-heating on.

        Only the parameters that rth uses are evaluated, because the
        mismatch card also holds agauss() terms.
        """
        given = {key.lower(): value for key, value in values.items()}
        if spice_number(given.get("m", "1")) != 1:
            raise ThermalError(f"npn13G2 with m={given['m']} is not handled")
        expressions = dict(word.split("=", 1) for word in self.defaults)
        expressions = {key.lower(): text for key, text in expressions.items()}
        known = {"selft": 1.0}
        for key, text in given.items():
            if key in ("selft", "dtemp", "m"):
                continue
            number = spice_number(text)
            if number is None:
                raise ThermalError(f"npn13G2 parameter {key}={text} is not a number")
            known[key] = number

        def lookup(name, depth=0):
            if name not in known:
                if name not in expressions or depth > 20:
                    raise ThermalError(f"unknown name {name} in the rth of {self.source}")
                known[name] = evaluate(expressions[name], lambda inner: lookup(inner, depth + 1))
            return known[name]

        value = evaluate(self.rth, lookup)
        if not (math.isfinite(value) and value > 0):
            raise ThermalError(f"rth of npn13G2 with {given} is {value}")
        return value


def model_card(libraries, kind=DEVICE):
    """The kit subcircuit of kind, found through the sections that the deck's .lib lines load."""
    for path, section in libraries:
        if not path.is_file():
            raise ThermalError(f"model library {path} is missing")
        inside, files = False, []
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            if words[0].lower() == ".lib" and len(words) == 2:
                inside = words[1].lower() == section
            elif words[0].lower() == ".endl":
                inside = False
            elif inside and INCLUDE.match(line):
                files.append(path.parent / INCLUDE.match(line).group(1))
        for name in files:
            if not name.is_file():
                raise ThermalError(f"model file {name} is missing")
            block = None
            for line in logical_lines(name.read_text(errors="replace")):
                words = line.lower().split()
                if words[:2] == [".subckt", kind]:
                    block = [line]
                elif block is not None and words[0] == ".ends":
                    return Card(block, name)
                elif block is not None:
                    block.append(line)
    raise ThermalError(f"no {kind} subcircuit in the model libraries of the deck")


# ---------------------------------------------------------------------------
# Self-heating switch in the netlists
# ---------------------------------------------------------------------------
HEATING = re.compile(r"(?i)\s+(selft|dtemp)\s*=\s*\S+")


def switch_heating(text, ports, heated):
    """Text with every npn13G2 instance line set to selft=0, or to the kit's self-heating."""
    pattern = re.compile(r"(?im)^(x\S+(?:[ \t]+[^\s=]+){%d}[ \t]+%s)\b([^\n]*)$" % (ports, DEVICE))
    lines = text.splitlines()
    count = 0
    for index, line in enumerate(lines):
        found = pattern.match(line)
        if not found:
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise ThermalError(f"npn13G2 instance continues on the next line: {line!r}")
        rest = HEATING.sub("", found.group(2))
        lines[index] = found.group(1) + ("" if heated else " selft=0") + rest
        count += 1
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), count


def switched_deck(deck_text, folder, card, heated, expected):
    """Deck whose npn13G2 instances run with or without self-heating.

    Every file that the deck includes directly and that holds npn13G2
    instances is copied into folder with the switch set.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    label = "heated" if heated else "cool"
    text, total = switch_heating(deck_text, card.ports, heated)
    out = []
    for line in text.splitlines():
        found = INCLUDE.match(line.strip())
        if found:
            path = (folder / found.group(1)).resolve()
            if not path.is_file():
                raise ThermalError(f"included file {path} is missing")
            switched, count = switch_heating(path.read_text(errors="replace"), card.ports, heated)
            if count:
                copy = folder / f"{path.stem}_{label}{path.suffix}"
                copy.write_text(switched)
                line = f'.include "{copy}"'
                total += count
        out.append(line)
    if total != expected:
        raise ThermalError(f"set self-heating on {total} npn13G2 instance lines of {expected}, "
                           "so some sit in nested includes or span lines")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------
def device_name(path, card):
    return f"{card.element[0]}.{path}.{card.element}"


def alter_lines(rises, card):
    return [f"alter {device_name(path, card)} dtemp={rise:.4f}" for path, rise in sorted(rises.items())]


def circuit_only(deck_text):
    """The deck without its control blocks, analyses, KLU option and .end."""
    text = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", "", deck_text)
    keep = [line for line in text.splitlines()
            if not re.match(r"(?i)\s*\.(end|tran|ac|dc|op|noise|options?\s+klu)\b", line)]
    return "\n".join(keep)


def op_deck(circuit, paths, card, rises):
    prints = [f"print @{device_name(path, card)}[{quantity}]" for path in paths for quantity in ("p", "area")]
    return "\n".join([circuit, spice.control(*alter_lines(rises, card), "op", *prints), ".end", ""])


PRINTED = re.compile(r"(?m)^@(\S+)\[(p|area)\]\s*=\s*(\S+)\s*$")


def read_powers(log_text, paths, card):
    """Dissipated power in W of every device over its area factor, from the printed operating point.

    The mismatch models draw an area factor for each transistor, and VBIC
    divides rth by it, so rth x P / area is the rise.
    """
    names = {device_name(path, card): path for path in paths}
    values = {"p": {}, "area": {}}
    for name, quantity, text in PRINTED.findall(log_text):
        path = names.get(name.lower())
        if path is None:
            continue
        if path in values[quantity]:
            raise ThermalError(f"{quantity} of {name} printed twice")
        try:
            number = float(text)
        except ValueError:
            raise ThermalError(f"{quantity} of {name} is not a number: {text!r}") from None
        if not math.isfinite(number) or (quantity == "area" and number <= 0):
            raise ThermalError(f"{quantity} of {name} is {text}")
        values[quantity][path] = number
    for quantity, found in values.items():
        missing = sorted(set(paths) - set(found))
        if missing:
            raise ThermalError(f"no {quantity} printed for {len(missing)} devices, first {missing[0]}")
    return {path: values["p"][path] / values["area"][path] for path in paths}


# ---------------------------------------------------------------------------
# Fixed point
# ---------------------------------------------------------------------------
def settle(power_at, resistances, start=None, steps=STEPS, tolerance=TOLERANCE):
    """Rises where rise = Rth x P(rise) for every device.

    power_at(rises) gives the power of every device at those rises. Returns
    the rises, the number of steps and the largest change of the last step.
    """
    rise = {path: float((start or {}).get(path, 0.0)) for path in resistances}
    last = None
    change = math.inf
    for step in range(1, steps + 1):
        power = power_at(rise)
        target = {path: resistances[path] * power[path] for path in resistances}
        if not all(math.isfinite(value) for value in target.values()):
            raise ThermalError(f"a temperature rise is not finite at step {step}")
        change = max((abs(target[path] - rise[path]) for path in resistances), default=0.0)
        if change <= tolerance:
            return target, step, change

        # A base driven from a stiff voltage feeds its own heat back with a
        # loop gain of about 0.5, so each device takes a secant step. Its gain
        # comes from the last two steps and stretches the step by 1 / (1 - gain),
        # at most 5 times, and only a change above the operating point's noise
        # gives a gain.
        following = {}
        for path in resistances:
            gain = 0.0
            if last is not None and abs(rise[path] - last[0][path]) > SECANT_SPAN:
                gain = (target[path] - last[1][path]) / (rise[path] - last[0][path])
            gain = min(max(gain, -1.0), 0.8)
            following[path] = rise[path] + (target[path] - rise[path]) / (1.0 - gain)
        last = (rise, target)
        rise = following
    raise ThermalError(f"temperature rises not settled in {steps} steps, "
                       f"largest change of the last step {change:.3g} K")


def rises(deck_text, folder, start=None, steps=STEPS, tolerance=TOLERANCE, name="thermal", quiet=False):
    """Temperature rise in K of every npn13G2 of a deck, by instance path.

    Each step runs the operating point with self-heating off and the rises
    so far, reads each device's power and area factor, and sets its rise to
    rth x P / area with the kit's own rth for its geometry.
    """
    folder = pathlib.Path(folder).resolve()
    lines, libraries = deck_lines(deck_text, folder)
    found = devices(lines)
    if not found:
        return {}
    card = model_card(libraries)
    resistances = {path: card.resistance(values) for path, values in found.items()}
    circuit = circuit_only(switched_deck(deck_text, folder, card, False, instance_count(lines)))
    paths = sorted(found)
    runs = {"count": 0, "cpu": 0.0}

    # Every step starts cold. Started from the step before, the pd_core
    # latches of the lane's front-end deck kept their state, but vtt wandered
    # by up to 6 mV from step to step at the default reltol, and a reltol of
    # 1e-6 made the rises at fast_cold wander more.
    def power_at(rise):
        runs["count"] += 1
        step = f"{name}_{runs['count']}"
        try:
            runs["cpu"] += spice.run(op_deck(circuit, paths, card, rise), folder, step)
        except spice.SpiceError as error:
            raise ThermalError(str(error)) from None
        return read_powers((folder / f"{step}.log").read_text(errors="replace"), paths, card)

    rise, step, change = settle(power_at, resistances, start, steps, tolerance)
    if not quiet:
        hottest = max(rise, key=rise.get)
        print(f"hbt self-heating: {len(rise)} npn13G2 settled in {step} steps, largest change of the "
              f"last step {change:.4f} K, hottest {hottest} at {rise[hottest]:.2f} K, "
              f"{runs['cpu']:.1f} ngspice CPU s")
    return rise


def apply(deck_text, folder, rise):
    """Deck with self-heating off and each npn13G2 at its rise, set by alter in every control block."""
    folder = pathlib.Path(folder).resolve()
    lines, libraries = deck_lines(deck_text, folder)
    found = devices(lines)
    if not found:
        return deck_text
    missing = sorted(set(found) - set(rise))
    if missing:
        raise ThermalError(f"no rise for {len(missing)} npn13G2, first {missing[0]}")
    card = model_card(libraries)
    text = switched_deck(deck_text, folder, card, False, instance_count(lines))
    settings = "\n".join(alter_lines({path: rise[path] for path in found}, card))
    text, count = re.subn(r"(?im)^(\s*\.control\b[^\n]*)$", lambda match: match.group(1) + "\n" + settings, text)
    if count == 0:
        raise ThermalError("the deck has no control block to set the rises in")
    return text


# ---------------------------------------------------------------------------
# Self-heated operating point for comparison
# ---------------------------------------------------------------------------
def heated_rises(deck_text, folder, rise=None, name="heated"):
    """Thermal node voltages of every npn13G2 in the deck's self-heated operating point.

    A cold start can fail on a NaN in the thermal limiter, so a failed run is
    repeated from a nodeset of the fixed point (rise), thermal nodes included.
    A result of ngspice's transient operating point is refused, because its
    ramp ends before the coupling capacitors have charged.
    """
    folder = pathlib.Path(folder).resolve()
    lines, libraries = deck_lines(deck_text, folder)
    found = devices(lines)
    card = model_card(libraries)
    count = instance_count(lines)
    circuit = circuit_only(switched_deck(deck_text, folder, card, True, count))
    prints = [f"print v({path}.t)" for path in sorted(found)]

    def attempt(extra):
        spice.run("\n".join([circuit, *extra, spice.control("op", *prints), ".end", ""]), folder, name)
        text = (folder / f"{name}.log").read_text(errors="replace")
        if "Transient op started" in text:
            raise spice.SpiceError(f"the self-heated operating point in {folder / name}.log came from "
                                   "the transient operating point")
        return text

    try:
        text = attempt([])
    except spice.SpiceError as error:
        if rise is None:
            raise ThermalError(str(error)) from None
        print(f"hbt self-heating: cold start failed, so the self-heated run starts from the fixed point ({error})")
        cool = circuit_only(switched_deck(deck_text, folder, card, False, count))
        try:
            spice.run("\n".join([cool, spice.control(*alter_lines(rise, card), "op", "print all"), ".end", ""]),
                      folder, f"{name}_seed")
            values = spice.PRINTED.findall((folder / f"{name}_seed.log").read_text(errors="replace"))
            seed = [f".nodeset v({node})={value}" for node, value in values
                    if "#" not in node and not node.endswith("branch")
                    and not (node.endswith(".t") and node[:-2] in found)]
            seed += [f".nodeset v({path}.t)={rise[path]:.4f}" for path in sorted(found)]
            text = attempt(seed)
        except spice.SpiceError as error:
            raise ThermalError(str(error)) from None
    printed = dict(re.findall(r"(?m)^v\((\S+)\.t\)\s*=\s*(\S+)\s*$", text))
    missing = sorted(set(found) - set(printed))
    if missing:
        raise ThermalError(f"no thermal node printed for {len(missing)} devices, first {missing[0]}")
    return {path: float(printed[path]) for path in found}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="npn13G2 temperature rises of a deck")
    parser.add_argument("deck")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--compare", action="store_true", help="also run the self-heated operating point")
    options = parser.parse_args(argv)
    deck_path = pathlib.Path(options.deck).resolve()
    try:
        text = deck_path.read_text()
        workdir = pathlib.Path(options.workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        text = re.sub(r"""(?im)^(\.include\s+["']?)(?![/"'])""",
                      lambda match: match.group(1) + str(deck_path.parent) + "/", text)
        rise = rises(text, workdir, steps=options.steps)
        heated = heated_rises(text, workdir, rise) if options.compare else {}
    except (ThermalError, OSError) as error:
        print(f"thermal: {error}", file=sys.stderr)
        return 1
    worst, worst_k = 0.0, 0.0
    for path in sorted(rise):
        line = f"{path:40s} {rise[path]:8.3f} K"
        if heated:
            error = rise[path] - heated[path]
            relative = error / heated[path] if abs(heated[path]) > 0.1 else 0.0
            worst = max(worst, abs(relative))
            worst_k = max(worst_k, abs(error))
            line += f"   self-heated {heated[path]:8.3f} K   {100 * relative:+6.2f} %"
        print(line)
    if heated:
        print(f"largest_relative_error_pct = {100 * worst:.3f}")
        print(f"largest_error_k = {worst_k:.4f}")
    print(f"largest_rise_k = {max(rise.values(), default=0.0):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
