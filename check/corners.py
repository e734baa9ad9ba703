# ---------------------------------------------------------------------------
# corners.py : crossed corners outside the locked list
# ---------------------------------------------------------------------------
import argparse
import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# name           mos   res    cap    hbt    vdd    vcc     temp
CROSSED = {
    "fast_hot_low":   ("ff", "bcs", "bcs", "bcs", 1.14, 2.375, 110.0),
    "slow_cold_high": ("ss", "wcs", "wcs", "wcs", 1.26, 2.625, -20.0),
    "pass_fast":      ("ss", "bcs", "bcs", "wcs", 1.14, 2.375, 110.0),
    "pass_slow":      ("ff", "wcs", "wcs", "bcs", 1.26, 2.625, -20.0),
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "wcs", "bcs")


def corner(mos, res, cap, hbt, vdd, vcc, temp):
    if mos not in PROCESSES:
        raise ValueError("unknown MOS corner %r" % mos)
    for section in (res, cap, hbt):
        if section not in SECTIONS:
            raise ValueError("unknown res, cap or hbt corner %r" % section)
    return dict(process=mos, res=res, cap=cap, hbt=hbt, vdd=float(vdd), vcc=float(vcc), temp=float(temp))


def parse(text):
    """NAME or NAME=MOS,RES,CAP,HBT,VDD,VCC,TEMP as (name, corner)."""
    name, _, values = text.partition("=")
    name = name.strip()
    if not values:
        if name not in CROSSED:
            raise ValueError("no crossed corner %r (known: %s)" % (name, ", ".join(CROSSED)))
        return name, corner(*CROSSED[name])
    fields = [field.strip() for field in values.split(",")]
    if len(fields) != 7 or not name:
        raise ValueError("corner %r must read NAME=MOS,RES,CAP,HBT,VDD,VCC,TEMP" % text)
    try:
        return name, corner(*fields[:4], *(float(field) for field in fields[4:]))
    except ValueError as error:
        raise ValueError("corner %r: %s" % (text, error)) from None


def from_options(options):
    return dict(parse(option) for option in options)


# ---------------------------------------------------------------------------
# Command line of the corner checks
# ---------------------------------------------------------------------------
def select(args, locked):
    """Names and settings of the corners that --corners and --corner ask for; a bad name raises ValueError."""
    settings = dict(locked)
    extra = from_options(args.corner)
    settings.update(extra)
    names = list(extra) if args.corner else args.corners
    unknown = [name for name in names if name not in settings]
    if unknown:
        raise ValueError("unknown corner %s" % " ".join(unknown))
    return names, settings


def run_each(names, run, errors, workdir, jobs):
    """run(name, folder) for every corner in a new run folder below workdir, jobs at a time.

    Returns the run folder and (name, result, error) for each corner, in the
    order of names. An exception of the types in errors becomes its message.
    """
    Path(workdir).mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="run_", dir=Path(workdir).resolve())

    def work(name):
        try:
            return name, run(name, folder), None
        except errors as error:
            return name, None, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return folder, list(pool.map(work, names))


def run_checks(argv, label, description, defaults, workdir, locked, run, errors, report, jobs):
    """Command line of a check at several corners; returns the exit code.

    locked() gives the locked corners, run(name, corner, folder, pdk_root)
    simulates one corner, and report(name, result) prints its figures and
    returns true where the corner fails.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corners", nargs="*", default=list(defaults))
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=MOS,RES,CAP,HBT,VDD,VCC,TEMP",
                        help="an extra corner outside the locked list, or the name of a crossed corner")
    parser.add_argument("--workdir", default=str(workdir))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("%s: PDK_ROOT is not set" % label)
        return 1
    try:
        names, settings = select(args, locked())
    except ValueError as error:
        print("%s: %s" % (label, error))
        return 1

    folder, finished = run_each(names, lambda name, place: run(name, settings[name], place, pdk_root),
                                errors, args.workdir, jobs)
    failed = 0
    for name, result, error in finished:
        if error:
            failed += 1
            print("FAIL %s: %s" % (name, error))
        else:
            failed += bool(report(name, result))
    print("%s: workdir %s" % (label, folder))
    print("%s: %d corners, %d failed" % (label, len(names), failed))
    return 1 if failed else 0
