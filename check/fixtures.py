# ---------------------------------------------------------------------------
# fixtures.py : operating-point fixtures of the vcc-domain cells
# ---------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

SWING = 0.3
VTT_DROP = 0.35
CTLE_SWING = 0.2
CTRL_LEVELS = (0.3, 0.9)
LOAD_RESISTOR = "2.8k"

# Input roles:
#   data    differential, vcc and vcc - 0.3 V per side
#   lower   differential, the data level moved down by a fixture follower
#   ctle    differential, at VTT (stage 1) and at the data level (stage 2)
#   cmos    1.2 V CMOS, 0 or vdd
#   ctrl    held at each end of the control range
# Output roles:
#   pair    differential, loaded by a next-stage npn pair
#   single  CMOS output, left unloaded at DC


@dataclass
class Fixture:
    ports: str
    inputs: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    side: tuple = ()


CELLS = {
    "rx_term": Fixture("in_p in_n vcc vss"),
    "ctle": Fixture("in_p in_n out_p out_n boost0 boost1 boost2 qbias vcc vdd vss",
                    {"in": "ctle", "boost0": "cmos", "boost1": "cmos", "boost2": "cmos"},
                    {"out": "pair"}, side=("boost0", "boost1", "boost2")),
    "lim_buf": Fixture("in_p in_n out_p out_n qbias vcc vss", {"in": "data"}, {"out": "pair"}),
    "bias": Fixture("en nbias qbias vcc vdd vss"),
    "cml_latch": Fixture("d_p d_n ck_p ck_n q_p q_n nbias vcc vss",
                         {"d": "data", "ck": "lower"}, {"q": "pair"}),
    "cml_shift": Fixture("in_p in_n out_p out_n qbias vcc vss", {"in": "data"}, {"out": "pair"}),
    "sxor": Fixture("a_p a_n b_p b_n y_p y_n nbias qbias vcc vss",
                    {"a": "data", "b": "data"}, {"y": "pair"}),
    "delay_rep": Fixture("in_p in_n out_p out_n nbias qbias vcc vss", {"in": "data"}, {"out": "pair"}),
    "q_buf": Fixture("in_p in_n out_p out_n qbias vcc vss", {"in": "data"}, {"out": "pair"}),
    "clk_buf": Fixture("in_p in_n ck_p ck_n ckd_p ckd_n qbias vcc vss",
                       {"in": "data"}, {"ck": "pair", "ckd": "pair"}),
    "vtoi": Fixture("prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd vss",
                    {"prop": "data", "ref": "data", "pd_en": "cmos", "acq_up": "cmos",
                     "acq_dn": "cmos", "ctrl": "ctrl"}, side=("acq_up", "acq_dn", "ctrl")),
    "cml2cmos": Fixture("in_p in_n out qbias vcc vdd vss", {"in": "data"}, {"out": "single"}),
    "sig_det": Fixture("in_p in_n sd qbias vcc vdd vss", {"in": "data"}, {"sd": "single"}),
    "pd_core": Fixture("data_p data_n ck_p ck_n q_p q_n prop_p prop_n ref_p ref_n nbias qbias vcc vss",
                       {"data": "data", "ck": "lower"}, {"q": "pair", "prop": "pair", "ref": "pair"}),
    # The ring has no static state, so it is held at its balanced point,
    # about 0.08 V of tail VCE below the top of its swing.
    "vco_core": Fixture("ctrl band0 band1 band2 out_p out_n nbias qbias vcc vdd vss",
                        {"ctrl": "ctrl", "band0": "cmos", "band1": "cmos", "band2": "cmos"},
                        {"out": "pair"}, side=("band0", "band1", "band2")),
    "demux_1to8": Fixture(" ".join(["din_p din_n ck_p ck_n"]
                                   + ["q%d_p q%d_n" % (j, j) for j in range(8)]
                                   + ["clk2_p clk2_n nbias qbias vcc vss"]),
                          {"din": "data", "ck": "lower"},
                          dict({"q%d" % j: "pair" for j in range(8)}, clk2="pair")),
}

ORDER = list(CELLS)


# ---------------------------------------------------------------------------
# Input options for one corner
# ---------------------------------------------------------------------------
def input_options(name, role, vcc, vdd):
    """Return [(label, {source: volts})] for one input."""
    high, low = vcc, vcc - SWING
    if role in ("data", "lower"):
        prefix = "vs_" if role == "lower" else "v_"
        return [("%s=1" % name, {prefix + name + "_p": high, prefix + name + "_n": low}),
                ("%s=0" % name, {prefix + name + "_p": low, prefix + name + "_n": high})]
    if role == "ctle":
        vtt = vcc - VTT_DROP
        options = []
        for level, middle, half in (("vtt", vtt, CTLE_SWING), ("data", vcc - SWING / 2, SWING / 2)):
            options.append(("%s=1@%s" % (name, level),
                            {"v_%s_p" % name: middle + half, "v_%s_n" % name: middle - half}))
            options.append(("%s=0@%s" % (name, level),
                            {"v_%s_p" % name: middle - half, "v_%s_n" % name: middle + half}))
        return options
    if role == "cmos":
        return [("%s=0" % name, {"v_" + name: 0.0}), ("%s=1" % name, {"v_" + name: vdd})]
    if role == "ctrl":
        return [("%s=%.1f" % (name, level), {"v_" + name: level}) for level in CTRL_LEVELS]
    raise ValueError("unknown input role %r for %s" % (role, name))


def states(cell, vcc, vdd):
    """Input states with bias en high and low, as (label, en, {source: volts}).

    Main inputs take every combination. Each side input is moved alone from
    its first option on top of every main combination, to keep the count of
    operating points down.
    """
    fixture = CELLS[cell]
    main = [input_options(name, role, vcc, vdd)
            for name, role in fixture.inputs.items() if name not in fixture.side]
    side = [input_options(name, fixture.inputs[name], vcc, vdd) for name in fixture.side]
    variants = [[options[0] for options in side]]
    for index, options in enumerate(side):
        for option in options[1:]:
            variant = [group[0] for group in side]
            variant[index] = option
            variants.append(variant)

    result = []
    for en in (1, 0):
        for combo in itertools.product(*main):
            for variant in variants:
                values = {"v_en": vdd if en else 0.0}
                labels = ["en=%d" % en]
                for label, sources in list(combo) + variant:
                    labels.append(label)
                    values.update(sources)
                result.append((" ".join(labels), en, values))
    return result


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------
def head(title, header, netlists):
    """Title, model header, netlists and supplies of a check deck."""
    return [title, ".include %s" % header, *(".include %s" % path for path in netlists),
            "vvss vss 0 0",
            "vvcc vcc 0 {vcc}",
            "vvdd vdd 0 {vdd}"]


def deck(cell, header, netlists):
    """Fixture deck without its control block. The cell is instance xdut."""
    fixture = CELLS[cell]
    lines = head("dc level fixture %s" % cell, header, netlists)
    lines += ["v_en en 0 0",
              "vmark mark 0 0"]

    if cell == "bias":
        lines.append("xdut en nbias qbias vcc vdd vss bias")
        lines += bias_loads()
    else:
        lines.append("xbias en nbias qbias vcc vdd vss bias")
        lines.append("xdut %s %s" % (fixture.ports, cell))
        lines += bias_loads()

    for name, role in fixture.inputs.items():
        if role in ("data", "ctle"):
            lines += ["v_%s_p %s_p 0 0" % (name, name), "v_%s_n %s_n 0 0" % (name, name)]
        elif role == "lower":
            for side in ("p", "n"):
                net = "%s_%s" % (name, side)
                lines += ["vs_%s s_%s 0 0" % (net, net),
                          "xf_%s vcc s_%s %s vss npn13G2 Nx=1" % (net, net, net),
                          "rf_%s %s vss %s" % (net, net, LOAD_RESISTOR)]
        elif role in ("cmos", "ctrl"):
            lines.append("v_%s %s 0 0" % (name, name))

    for name, role in fixture.outputs.items():
        if role == "pair":
            lines += ["xl_%s_p vcc %s_p le_%s vss npn13G2 Nx=1" % (name, name, name),
                      "xl_%s_n vcc %s_n le_%s vss npn13G2 Nx=1" % (name, name, name),
                      "rl_%s le_%s vss %s" % (name, name, LOAD_RESISTOR)]
    return "\n".join(lines) + "\n"


def bias_loads():
    """Every fixture loads qbias and nbias as a few cells would."""
    return ["xlq1 vcc qbias lqe1 vss npn13G2 Nx=1",
            "xlq2 vcc qbias lqe2 vss npn13G2 Nx=1",
            "xlr1 lqe1 vss vss rppd w=1e-6 l=1.654e-6 m=1 b=0",
            "xlr2 lqe2 vss vss rppd w=1e-6 l=1.654e-6 m=1 b=0",
            "vln lnd 0 0.5",
            "xln lnd nbias vss vss sg13_lv_nmos w=10u l=0.3u ng=2 m=2"]
