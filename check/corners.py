# ---------------------------------------------------------------------------
# corners.py : crossed corners outside the locked list
# ---------------------------------------------------------------------------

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
