#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py : flow bench, figures of the routed remcdr_ctrl
# ---------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parent.parent
STAGE    = pathlib.Path("ihp-sg13g2") / "remcdr_ctrl" / "base"
CORNERS  = ("slow", "fast")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------------------
# Constraints as the flow wrote them
# ---------------------------------------------------------------------------
def clock_periods(sdc):
    """Period in ns of each clock created in a written SDC."""
    periods = {}
    for line in sdc.splitlines():
        if not line.lstrip().startswith("create_clock"):
            continue
        name   = re.search(r"-name\s+\{?([^\s}]+)\}?", line)
        period = re.search(rf"-period\s+({NUMBER})(?:\s|$)", line)
        if not name or not period:
            raise FlowError(f"unparsed clock: {line.strip()}")
        periods[name.group(1)] = float(period.group(1))
    if not periods:
        raise FlowError("the SDC creates no clock")
    return periods


def derate_pct(sdc):
    """Smallest early and late derate in percent over every derate line."""
    found = {"early": [], "late": []}
    for line in sdc.splitlines():
        if not line.lstrip().startswith("set_timing_derate"):
            continue
        side   = re.search(r"-(early|late)\b", line)
        factor = re.search(rf"\s({NUMBER})\s*$", line)
        if not side or not factor:
            raise FlowError(f"unparsed derate: {line.strip()}")
        value = float(factor.group(1))
        found[side.group(1)].append(100 * (1 - value) if side.group(1) == "early" else 100 * (value - 1))
    for side, values in found.items():
        if not values:
            raise FlowError(f"the SDC sets no {side} derate")
    return min(min(values) for values in found.values())


# ---------------------------------------------------------------------------
# Slack after routing
# ---------------------------------------------------------------------------
def corner_slacks(report):
    """{corner: (setup, hold)} from the flow's corner report."""
    lines = [line.split() for line in report.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_slack_ns", "hold_slack_ns"]:
        raise FlowError("corner report has no header")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, text) for text in fields[1:]):
            raise FlowError(f"unparsed corner line: {' '.join(fields)}")
        slacks[fields[0]] = (float(fields[1]), float(fields[2]))
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return slacks


def finish_slacks(metrics):
    """Worst setup and hold slack over every corner, from the flow's metrics."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    slacks = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"final metrics lack {key}")
        slacks.append(float(value))
    return tuple(slacks)


def route_violations(log):
    """Violations left after the last detailed-route iteration."""
    if "Complete detail routing" not in log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("detailed-route log gives no violation count")
    return int(counts[-1])


# ---------------------------------------------------------------------------
# Figures of one run
# ---------------------------------------------------------------------------
def figures(work):
    work    = pathlib.Path(work)
    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    logs    = work / "logs" / STAGE

    for name in ("6_final.gds", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    sdc     = read(results / "6_final.sdc")
    corners = corner_slacks(read(reports / "6_corners.rpt"))
    setup, hold = finish_slacks(read(logs / "6_report.json"))

    return {
        "clock_period_ns":  min(clock_periods(sdc).values()),
        "derate_pct":       derate_pct(sdc),
        "corners_timed":    len(corners),
        "setup_slack_ns":   min([setup] + [pair[0] for pair in corners.values()]),
        "hold_slack_ns":    min([hold] + [pair[1] for pair in corners.values()]),
        "route_violations": route_violations(read(logs / "5_2_route.log")),
    }


def run_flow(work):
    """Runs the flow script and returns its wall and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start  = time.monotonic()
    with open(pathlib.Path(work) / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                              stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise FlowError(f"the flow failed with code {done.returncode} (see {work}/flow.log)")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return time.monotonic() - start, cpu


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow")
    parser.add_argument("--reuse", action="store_true", help="read a finished run without running it")
    args = parser.parse_args(argv)

    try:
        args.work.mkdir(parents=True, exist_ok=True)
        timing = None if args.reuse else run_flow(args.work.resolve())
        result = figures(args.work)
    except FlowError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    if timing:
        print(f"flow_wall_s = {timing[0]:.0f}")
        print(f"flow_cpu_s = {timing[1]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
