# ---------------------------------------------------------------------------
# test_behavioural_cells.py : ngspice checks of the behavioural leaf twins
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

CELLS = pathlib.Path(__file__).resolve().parent / "cases" / "behavioural" / "cells.spice"

VCC = 2.5
VDD = 1.2
VBE = 0.9

PORTS = {
    "rx_pad":      "pad_p pad_n vcc vss",
    "rx_term":     "in_p in_n vcc vss",
    "ctle":        "in_p in_n out_p out_n boost0 boost1 boost2 qbias vcc vdd vss",
    "lim_buf":     "in_p in_n out_p out_n qbias vcc vss",
    "sig_det":     "in_p in_n sd qbias vcc vdd vss",
    "bias":        "en nbias qbias vcc vdd vss",
    "cml_latch":   "d_p d_n ck_p ck_n q_p q_n nbias vcc vss",
    "cml_shift":   "in_p in_n out_p out_n qbias vcc vss",
    "sxor":        "a_p a_n b_p b_n y_p y_n nbias qbias vcc vss",
    "delay_rep":   "in_p in_n out_p out_n nbias qbias vcc vss",
    "q_buf":       "in_p in_n out_p out_n qbias vcc vss",
    "clk_buf":     "in_p in_n ck_p ck_n ckd_p ckd_n qbias vcc vss",
    "vtoi":        "prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd vss",
    "loop_filter": "ctrl vss",
    "cml2cmos":    "in_p in_n out qbias vcc vdd vss",
    "tspc_dff":    "d ck q vdd vss",
}

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0,
           0, 1, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 1]


# ---------------------------------------------------------------------------
# Running ngspice and reading its output
# ---------------------------------------------------------------------------
def run_ngspice(deck, workdir):
    """Run one deck in batch mode and return its standard output."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    workdir = pathlib.Path(workdir)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise RuntimeError(f"ngspice reported: {line.strip()}")
    return result.stdout


def parse_print(text, names):
    """Values of `print` lines (name = number) for every requested name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$", line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        entries = found.get(name.lower())
        if not entries:
            raise ValueError(f"no value printed for {name}")
        if len(entries) > 1:
            raise ValueError(f"{name} printed {len(entries)} times")
        try:
            value = float(entries[0])
        except ValueError:
            raise ValueError(f"garbled value for {name}: {entries[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"non-finite value for {name}: {entries[0]!r}")
        values[name] = value
    return values


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"missing waveform file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: garbled number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    time = columns.get("time")
    if time is None:
        raise ValueError(f"{path} has no time column")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    waves = {"time": time}
    for name in names:
        if name.lower() not in columns:
            raise ValueError(f"{path} has no column {name}")
        waves[name] = columns[name.lower()]
    return waves


# ---------------------------------------------------------------------------
# Waveform measures
# ---------------------------------------------------------------------------
def crossings(time, value, direction):
    """Times where value crosses zero, rising for +1 and falling for -1."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    signed = value * direction
    index = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
    fraction = -signed[index] / (signed[index + 1] - signed[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sample instant outside the waveform")
    return np.interp(instants, time, value)


def delays(time, reference, response, window):
    """Delays from rising reference crossings to response crossings within window."""
    starts = crossings(time, reference, 1)
    ends = np.sort(np.concatenate([crossings(time, response, 1), crossings(time, response, -1)]))
    result = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + window)]
        if later.size:
            result.append(later[0] - start)
    if not result:
        raise ValueError("no response crossing after the reference")
    return np.array(result)


def pwl(bits, bit_time, rise, low, high, name, node):
    """PWL voltage source for a bit sequence, edges centred on bit boundaries."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = index * bit_time
            points.append((edge - rise / 2, high if bits[index - 1] else low))
            points.append((edge + rise / 2, high if bits[index] else low))
    text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"{name} {node} 0 PWL({text})\n"


# ---------------------------------------------------------------------------
# Tests of the harness
# ---------------------------------------------------------------------------
def test_parse_print_reads_values():
    values = parse_print("v(a) = 2.5000e+00\nv(b) = -1.25e-03\n", ["v(a)", "v(b)"])
    assert values == {"v(a)": 2.5, "v(b)": -1.25e-3}


@pytest.mark.parametrize("text", ["v(a) = 1.0\n", "v(a) = 1.0\nv(b) = 1.2.3\n",
                                  "v(a) = 1.0\nv(b) = nan\n", "v(a) = 1\nv(a) = 2\nv(b) = 0\n"])
def test_parse_print_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        parse_print(text, ["v(a)", "v(b)"])


def test_run_ngspice_fails_on_a_bad_deck(tmp_path):
    deck = f"bad deck\n.include {CELLS}\nXmissing a b no_such_cell\nR1 a 0 1k\nR2 b 0 1k\n.op\n.end\n"
    with pytest.raises(RuntimeError):
        run_ngspice(deck, tmp_path)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-12 2\n2e-12 3\n")
    waves = read_wrdata(path, ["v(a)"])
    assert list(waves["v(a)"]) == [1, 2, 3]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1e-12\n2e-12 3\n",
                                  "time v(a)\n0 1\n1e-12 x\n2e-12 3\n",
                                  "time v(a)\n0 1\n0 2\n2e-12 3\n",
                                  "time v(b)\n0 1\n1e-12 2\n2e-12 3\n",
                                  "time v(a)\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_crossings_and_delays_known_answer():
    time = np.linspace(0.0, 100e-12, 1001)
    reference = time - 20e-12
    response = -(time - 33e-12)
    assert crossings(time, reference, 1) == pytest.approx([20e-12], abs=1e-15)
    assert crossings(time, reference, -1).size == 0
    assert crossings(time, response, -1) == pytest.approx([33e-12], abs=1e-15)
    assert delays(time, reference, response, 20e-12) == pytest.approx([13e-12], abs=1e-15)
    with pytest.raises(ValueError):
        delays(time, reference, response, 10e-12)
    with pytest.raises(ValueError):
        delays(time, response, reference, 20e-12)
    with pytest.raises(ValueError):
        sample(time, reference, [150e-12])


# ---------------------------------------------------------------------------
# Port lists
# ---------------------------------------------------------------------------
def test_every_leaf_has_its_ports_in_order():
    found, parameters = {}, {}
    for line in CELLS.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            found[fields[1]] = " ".join(field for field in fields[2:] if "=" not in field)
            parameters[fields[1]] = [field for field in fields[2:] if "=" in field]
    assert found == PORTS
    assert parameters["cml_latch"] == ["units=4"]
    assert not any(values for cell, values in parameters.items() if cell != "cml_latch")


def test_no_xspice_or_conditional():
    text = CELLS.read_text().lower()
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        assert not re.match(r"^\s*a\S*\s", line), line
        assert not line.strip().startswith((".if", ".model"))


# ---------------------------------------------------------------------------
# DC levels
# ---------------------------------------------------------------------------
def dc_deck(swap):
    hi, lo = (VCC - 0.3, VCC) if swap else (VCC, VCC - 0.3)
    return f"""dc levels of the behavioural twins
.include {CELLS}
Vcc   vcc   0 {VCC}
Vdd   vdd   0 {VDD}
Xbias vdd nbias qbias vcc vdd 0 bias
Vdp   dp    0 {hi}
Vdn   dn    0 {lo}
Vlp   lp    0 {hi - VBE}
Vln   ln    0 {lo - VBE}
Vtrk  tk    0 {VCC - VBE}
Vtrn  tn    0 {VCC - 0.3 - VBE}
Xpad  pp pn vcc 0 rx_pad
Xterm pp pn vcc 0 rx_term
Iterm vcc tp DC 1m
Xtrm2 tp tq vcc 0 rx_term
Xctle dp dn ctp ctn 0 0 0 qbias vcc vdd 0 ctle
Xlim  dp dn lbp lbn qbias vcc 0 lim_buf
Xoff  dp dn ofp ofn 0 vcc 0 lim_buf
Xlat  dp dn tk tn lap lan nbias vcc 0 cml_latch
Xsh   dp dn shp shn qbias vcc 0 cml_shift
Xdr   lp ln drp drn nbias qbias vcc 0 delay_rep
Xqb   dp dn qbp qbn qbias vcc 0 q_buf
Xcb   dp dn ckp ckn cdp cdn qbias vcc 0 clk_buf
Xc2c  dp dn cmo qbias vcc vdd 0 cml2cmos
Vctl1 ctl1  0 0.6
Xgm   dp dn dn dp vdd 0 0 ctl1 qbias vcc vdd 0 vtoi
Vctl2 ctl2  0 0.6
Xidle dp dn dn dp 0 0 0 ctl2 qbias vcc vdd 0 vtoi
Vctl3 ctl3  0 0.6
Xup   dp dn dn dp 0 vdd 0 ctl3 qbias vcc vdd 0 vtoi
Vctl4 ctl4  0 0.6
Xdown dp dn dn dp 0 0 vdd ctl4 qbias vcc vdd 0 vtoi
.control
op
print {" ".join(DC_NAMES)}
.endc
.end
"""


DC_NAMES = ["v(nbias)", "v(qbias)", "v(pp)", "v(pn)", "v(tp)", "v(ctp)", "v(ctn)",
            "v(lbp)", "v(lbn)", "v(ofp)", "v(ofn)", "v(lap)", "v(lan)", "v(shp)", "v(shn)",
            "v(drp)", "v(drn)", "v(qbp)", "v(qbn)", "v(ckp)", "v(ckn)", "v(cdp)", "v(cdn)",
            "v(cmo)", "i(vctl1)", "i(vctl2)", "i(vctl3)", "i(vctl4)"]


@pytest.mark.parametrize("swap", [False, True])
def test_dc_levels(tmp_path, swap):
    v = parse_print(run_ngspice(dc_deck(swap), tmp_path), DC_NAMES)
    sign = -1 if swap else 1
    top, bottom = (VCC, VCC - 0.3) if not swap else (VCC - 0.3, VCC)

    assert v["v(nbias)"] == pytest.approx(0.65, abs=0.01)
    assert v["v(qbias)"] == pytest.approx(1.10, abs=0.01)
    assert v["v(pp)"] == pytest.approx(VCC - 0.35, abs=1e-3)
    assert v["v(pn)"] == pytest.approx(VCC - 0.35, abs=1e-3)
    assert (v["v(tp)"] - (VCC - 0.35)) / 1e-3 == pytest.approx(50.0, abs=1.0)

    ctle = 0.6 * math.tanh(0.3 / 0.6)
    assert (v["v(ctp)"] + v["v(ctn)"]) / 2 == pytest.approx(VCC - 0.3, abs=0.005)
    assert v["v(ctp)"] - v["v(ctn)"] == pytest.approx(sign * ctle, abs=0.005)

    for p, n in [("lbp", "lbn"), ("lap", "lan"), ("drp", "drn"), ("qbp", "qbn")]:
        assert v[f"v({p})"] == pytest.approx(top, abs=0.01), p
        assert v[f"v({n})"] == pytest.approx(bottom, abs=0.01), n
    for p, n in [("ckp", "ckn"), ("cdp", "cdn"), ("shp", "shn")]:
        assert v[f"v({p})"] == pytest.approx(top - VBE, abs=0.01), p
        assert v[f"v({n})"] == pytest.approx(bottom - VBE, abs=0.01), n

    assert v["v(ofp)"] == pytest.approx(VCC, abs=0.005)
    assert v["v(ofn)"] == pytest.approx(VCC, abs=0.005)
    assert v["v(cmo)"] == pytest.approx(VDD if not swap else 0.0, abs=0.01)

    assert v["i(vctl1)"] == pytest.approx(sign * 125e-6 * 0.6, rel=0.02)
    assert abs(v["i(vctl2)"]) < 1e-9
    assert v["i(vctl3)"] == pytest.approx(10e-6, rel=0.02)
    assert v["i(vctl4)"] == pytest.approx(-10e-6, rel=0.02)


SUPPLY = {
    "rx_term":   ("xp xn vcc{0} 0",                                 0.5e-3),
    "ctle":      ("hi lo xp xn 0 0 0 qbias vcc{0} vdd 0",           3e-3),
    "lim_buf":   ("hi lo xp xn qbias vcc{0} 0",                     4e-3),
    "bias":      ("vdd xp xn vcc{0} vdd 0",                         1.8e-3),
    "cml_latch": ("hi lo hi lo xp xn nbias vcc{0} 0",               2.3e-3),
    "cml_shift": ("hi lo xp xn qbias vcc{0} 0",                     2e-3),
    "sxor":      ("hi lo hi lo xp xn nbias qbias vcc{0} 0",         6.4e-3),
    "delay_rep": ("hi lo xp xn nbias qbias vcc{0} 0",               4.6e-3),
    "q_buf":     ("hi lo xp xn qbias vcc{0} 0",                     2e-3),
    "clk_buf":   ("hi lo xp xn xq xr qbias vcc{0} 0",               9e-3),
    "vtoi":      ("hi lo hi lo 0 0 0 ctl qbias vcc{0} vdd 0",       3e-3),
    "cml2cmos":  ("hi lo xp qbias vcc{0} vdd_c2c 0",                1.5e-3),
}


def test_supply_currents(tmp_path):
    lines = [f"supply currents of the twins\n.include {CELLS}",
             f"Vdd vdd 0 {VDD}", "Vnb nbias 0 0.65", "Vqb qbias 0 1.1",
             f"Vhi hi 0 {VCC}", f"Vlo lo 0 {VCC - 0.3}", "Vctl ctl 0 0.6", f"Vdd_c2c vdd_c2c 0 {VDD}"]
    for cell, (ports, _) in SUPPLY.items():
        nodes = ports.format("_" + cell).replace("xp", f"xp_{cell}").replace("xn", f"xn_{cell}")
        nodes = nodes.replace("xq", f"xq_{cell}").replace("xr", f"xr_{cell}")
        lines += [f"Vcc_{cell} vcc_{cell} 0 {VCC}", f"X{cell} {nodes} {cell}"]
    names = [f"i(vcc_{cell})" for cell in SUPPLY] + ["i(vdd_c2c)"]
    lines += [".control", "op", "print " + " ".join(names), ".endc", ".end", ""]
    v = parse_print(run_ngspice("\n".join(lines), tmp_path), names)
    for cell, (_, current) in SUPPLY.items():
        assert -v[f"i(vcc_{cell})"] == pytest.approx(current, rel=0.02), cell
    assert -v["i(vdd_c2c)"] == pytest.approx(0.45e-3, rel=0.02)


@pytest.mark.parametrize("a, b", [(1, 1), (1, -1), (-1, 1), (-1, -1)])
def test_sxor_truth_table(tmp_path, a, b):
    deck = f"""sxor truth table
.include {CELLS}
Vcc vcc 0 {VCC}
Vnb nbias 0 0.65
Vqb qbias 0 1.1
Vap ap 0 {VCC - 0.15 + 0.15 * a}
Van an 0 {VCC - 0.15 - 0.15 * a}
Vbp bp 0 {VCC - 0.15 + 0.15 * b}
Vbn bn 0 {VCC - 0.15 - 0.15 * b}
Xxor ap an bp bn yp yn nbias qbias vcc 0 sxor
Xrev bp bn ap an rp rn nbias qbias vcc 0 sxor
Xhalf ap an vcc vcc hp hn nbias qbias vcc 0 sxor
.control
op
print v(yp) v(yn) v(rp) v(rn) v(hp) v(hn)
.endc
.end
"""
    v = parse_print(run_ngspice(deck, tmp_path), ["v(yp)", "v(yn)", "v(rp)", "v(rn)", "v(hp)", "v(hn)"])
    expected = 0.3 if a != b else -0.3
    assert v["v(yp)"] - v["v(yn)"] == pytest.approx(expected, abs=0.01)
    assert v["v(rp)"] - v["v(rn)"] == pytest.approx(expected, abs=0.01)
    assert (v["v(yp)"] + v["v(yn)"]) / 2 == pytest.approx(VCC - 0.15, abs=0.005)
    assert v["v(hp)"] - v["v(hn)"] == pytest.approx(0.0, abs=0.005)


# ---------------------------------------------------------------------------
# Small-signal
# ---------------------------------------------------------------------------
def ac_deck(code):
    bits = [VDD if code >> bit & 1 else 0.0 for bit in range(3)]
    return f"""ctle, lim_buf, pad and loop filter in ac
.include {CELLS}
Vcc vcc 0 {VCC}
Vdd vdd 0 {VDD}
Vqb qbias 0 1.1
Vb0 b0 0 {bits[0]}
Vb1 b1 0 {bits[1]}
Vb2 b2 0 {bits[2]}
Vip ip 0 DC {VCC - 0.35} AC 0.5
Vin in 0 DC {VCC - 0.35} AC -0.5
Xctle ip in cp cn b0 b1 b2 qbias vcc vdd 0 ctle
Cload_p cp 0 20f
Cload_n cn 0 20f
Vlp lp 0 DC {VCC - 0.15} AC 0.5
Vln ln 0 DC {VCC - 0.15} AC -0.5
Xlim lp ln op on qbias vcc 0 lim_buf
Cload2_p op 0 40f
Cload2_n on 0 40f
Ipad 0 pad AC 1
Xpad pad padn vcc 0 rx_pad
Rpadn padn 0 1
Rpad pad 0 1e12
Ifilt 0 ctrl AC 1
Xfilt ctrl 0 loop_filter
Rfilt ctrl 0 1e12
.control
ac dec 100 1e6 40e9
let ctle = db(v(cp)-v(cn))
let lim = db(v(op)-v(on))
let pad_z = mag(v(pad))
let filter_re = real(v(ctrl))
let filter_im = imag(v(ctrl))
meas ac ctle_low find ctle at=1e8
meas ac ctle_8g find ctle at=8e9
meas ac ctle_max max ctle from=1e8 to=8e9
meas ac ctle_min min ctle from=1e8 to=8e9
meas ac lim_low find lim at=1e8
meas ac lim_f3 when lim=12.0 fall=1
meas ac pad_1g find pad_z at=1e9
meas ac filter_re_1m find filter_re at=1e6
meas ac filter_im_1m find filter_im at=1e6
.endc
.end
"""


AC_NAMES = ["ctle_low", "ctle_8g", "ctle_max", "ctle_min", "lim_low", "lim_f3",
            "pad_1g", "filter_re_1m", "filter_im_1m"]


@pytest.mark.parametrize("code, peaking", [(0, 0.0), (1, 8 / 7), (4, 32 / 7), (7, 8.0)])
def test_ctle_and_limiter_ac(tmp_path, code, peaking):
    v = parse_print(run_ngspice(ac_deck(code), tmp_path), AC_NAMES)
    output_pole = 20 * math.log10(abs(1 / (1 + 2j * math.pi * 8e9 * 150 * 35e-15)))
    assert v["ctle_low"] == pytest.approx(0.0, abs=0.1)
    assert v["ctle_8g"] - v["ctle_low"] == pytest.approx(peaking + output_pole, abs=0.2)
    if code == 0:
        assert v["ctle_max"] - v["ctle_min"] < 0.5
    assert v["lim_low"] == pytest.approx(15.0, abs=0.2)
    assert 10e9 < v["lim_f3"] < 15e9


def test_pad_and_loop_filter_impedance(tmp_path):
    v = parse_print(run_ngspice(ac_deck(0), tmp_path), AC_NAMES)
    omega = 2 * math.pi * 1e6
    filter_z = 1 / (1 / (3.3e3 + 1 / (1j * omega * 20e-12)) + 1j * omega * 0.3e-12)
    assert v["pad_1g"] == pytest.approx(1 / (2 * math.pi * 1e9 * 200e-15), rel=0.01)
    assert v["filter_re_1m"] == pytest.approx(filter_z.real, rel=0.01)
    assert v["filter_im_1m"] == pytest.approx(filter_z.imag, rel=0.01)


# ---------------------------------------------------------------------------
# Transient
# ---------------------------------------------------------------------------
UI = 62.5e-12


def flop_deck(bits):
    """Master-slave cml_latch pair and a delay_rep, both clocked at 16 GHz."""
    high, low = VCC - VBE, VCC - 0.3 - VBE
    rise = 12e-12
    delay = UI / 2 - rise / 2
    stop = (len(bits) + 1) * UI
    return f"""cml_latch flop at 16 GHz
.include {CELLS}
Vcc vcc 0 {VCC}
Vnb nbias 0 0.65
Vqb qbias 0 1.1
{pwl(bits, UI, 15e-12, VCC - 0.3, VCC, "Vdp", "sdp")}{pwl([1 - b for b in bits], UI, 15e-12, VCC - 0.3, VCC, "Vdn", "sdn")}Rdp sdp dp 150
Rdn sdn dn 150
Vckp sckp 0 PULSE({low} {high} {delay:.4e} {rise:.4e} {rise:.4e} {UI / 2 - rise:.4e} {UI:.4e})
Vckn sckn 0 PULSE({high} {low} {delay:.4e} {rise:.4e} {rise:.4e} {UI / 2 - rise:.4e} {UI:.4e})
Rckp sckp ckp 150
Rckn sckn ckn 150
Xmaster dp dn ckn ckp mp mn nbias vcc 0 cml_latch
Xslave mp mn ckp ckn qp qn nbias vcc 0 cml_latch
Xrep ckp ckn rp rn nbias qbias vcc 0 delay_rep
Cqp qp 0 40f
Cqn qn 0 40f
Crp rp 0 40f
Crn rn 0 40f
.tran 0.25p {stop:.4e} 0 0.25p
.control
set wr_singlescale
set wr_vecnames
run
wrdata flop.txt v(ckp,ckn) v(qp,qn) v(rp,rn) v(qp) v(qn)
.endc
.end
"""


def test_latch_flop_captures_at_16g(tmp_path):
    run_ngspice(flop_deck(PATTERN), tmp_path)
    names = ["v(ckp,ckn)", "v(qp,qn)", "v(rp,rn)", "v(qp)", "v(qn)"]
    waves = read_wrdata(tmp_path / "flop.txt", names)
    time = waves["time"]

    # bit k is captured at the rising edge (k + 0.5) UI and read 0.6 UI later
    instants = (np.arange(len(PATTERN)) + 1.1) * UI
    captured = sample(time, waves["v(qp,qn)"], instants) > 0
    assert list(captured[2:].astype(int)) == PATTERN[2:]
    assert np.all(np.abs(sample(time, waves["v(qp,qn)"], instants[2:])) > 0.2)

    settled = time > 4 * UI
    assert waves["v(qp)"][settled].max() == pytest.approx(VCC, abs=0.01)
    assert waves["v(qn)"][settled].min() == pytest.approx(VCC - 0.3, abs=0.01)

    clock_to_q = np.median(delays(time[settled], waves["v(ckp,ckn)"][settled], waves["v(qp,qn)"][settled], UI / 2))
    replica = np.median(delays(time[settled], waves["v(ckp,ckn)"][settled], waves["v(rp,rn)"][settled], UI / 2))
    assert 6e-12 < clock_to_q < 15e-12
    assert replica == pytest.approx(clock_to_q, abs=1e-12)


def tspc_deck(bits, period):
    """Two tspc_dff in a chain, data and clock through cml2cmos."""
    stop = (len(bits) + 1) * period
    return f"""tspc_dff pair at 2 GHz
.include {CELLS}
Vcc vcc 0 {VCC}
Vdd vdd 0 {VDD}
Vqb qbias 0 1.1
{pwl(bits, period, 15e-12, VCC - 0.3, VCC, "Vdp", "sdp")}{pwl([1 - b for b in bits], period, 15e-12, VCC - 0.3, VCC, "Vdn", "sdn")}Rdp sdp dp 150
Rdn sdn dn 150
Vckp sckp 0 PULSE({VCC - 0.3} {VCC} {period / 2 - 6e-12:.4e} 12p 12p {period / 2 - 12e-12:.4e} {period:.4e})
Vckn sckn 0 PULSE({VCC} {VCC - 0.3} {period / 2 - 6e-12:.4e} 12p 12p {period / 2 - 12e-12:.4e} {period:.4e})
Rckp sckp ckp 150
Rckn sckn ckn 150
Xdata dp dn d qbias vcc vdd 0 cml2cmos
Xclock ckp ckn ck qbias vcc vdd 0 cml2cmos
Vff vff 0 {VDD}
Xfirst d ck q1 vff 0 tspc_dff
Xsecond q1 ck q2 vff 0 tspc_dff
Cq2 q2 0 3f
.tran 1p {stop:.4e} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
let iff = -i(vff)
wrdata tspc.txt v(ck) v(q1) v(q2) iff
.endc
.end
"""


def test_tspc_pair_captures_at_2g(tmp_path):
    period = 500e-12
    run_ngspice(tspc_deck(PATTERN, period), tmp_path)
    waves = read_wrdata(tmp_path / "tspc.txt", ["v(ck)", "v(q1)", "v(q2)", "iff"])
    time = waves["time"]
    index = np.arange(len(PATTERN))

    first = sample(time, waves["v(q1)"], (index[1:] + 1.0) * period)
    second = sample(time, waves["v(q2)"], (index[2:] + 2.0)[:-1] * period)
    assert list((first > VDD / 2).astype(int)) == PATTERN[1:]
    assert list((second > VDD / 2).astype(int)) == PATTERN[2:-1]
    assert np.all(np.minimum(np.abs(first), np.abs(first - VDD)) < 0.02)

    clock = waves["v(ck)"]
    assert clock.max() == pytest.approx(VDD, abs=0.01)
    assert clock.min() == pytest.approx(0.0, abs=0.01)
    lows = crossings(time, clock - 0.1 * VDD, 1)
    highs = crossings(time, clock - 0.9 * VDD, 1)
    rise = np.median(highs - lows[:highs.size])
    assert 10e-12 < rise < 40e-12

    # two flops at 0.1 mA static each, plus the charge of q1 and q2
    window = (time > period) & (time < len(PATTERN) * period)
    average = np.trapezoid(waves["iff"][window], time[window]) / (time[window][-1] - time[window][0])
    assert 0.2e-3 < average < 0.25e-3
