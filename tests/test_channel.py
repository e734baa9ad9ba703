# ---------------------------------------------------------------------------
# test_channel.py : channel models against ngspice and known signals
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "channel" / "channel.py"

spec = importlib.util.spec_from_file_location("channel_model", SCRIPT)
channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel)

TARGET_DB = {"long": 16.0, "short": 5.0}
UI = 62.5e-12
EDGE = 15e-12
START = 100e-12
DRIVE = 1.0                          # differential source EMF, V
STOP = {"long": 6e-9, "short": 2e-9}

DECK = """channel_{name} bench, AC and single-bit pulse
.include {name}.spice
Vp sp 0 DC 0 AC {half} PWL(0 0 {t0} 0 {t1} {half} {t2} {half} {t3} 0)
Vn sn 0 DC 0 AC {neg} PWL(0 0 {t0} 0 {t1} {neg} {t2} {neg} {t3} 0)
Rsp sp ip 50
Rsn sn in 50
Xchannel ip in op on 0 channel_{name}
Rlp op 0 50
Rln on 0 50
.control
set num_threads=1
ac lin 1601 10e6 16.01e9
let vd = v(op) - v(on)
wrdata ac.txt vd
tran 0.5p {stop} 0 0.5p
let vt = v(op) - v(on)
wrdata tran.txt vt
.endc
.end
"""


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def run_ngspice(folder, deck, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.cir").write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=None)
    log = result.stdout + result.stderr
    (folder / "bench.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return log


@pytest.fixture(scope="module", params=["long", "short"])
def bench(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(f"channel_{name}")
    netlist = subprocess.run([sys.executable, str(SCRIPT), name], check=True,
                             capture_output=True, text=True).stdout
    (folder / f"{name}.spice").write_text(netlist)
    deck = DECK.format(name=name, half=DRIVE / 2, neg=-DRIVE / 2, stop=STOP[name],
                       t0=START, t1=START + EDGE, t2=START + UI, t3=START + UI + EDGE)
    run_ngspice(folder, deck, ["ac.txt", "tran.txt"])
    return name, folder, netlist


# ---------------------------------------------------------------------------
# Channel against ngspice
# ---------------------------------------------------------------------------
def test_loss_at_8ghz(bench):
    name, folder, _ = bench
    loss = channel.loss_at(folder / "ac.txt", 8e9, DRIVE)
    print(f"channel_{name}: {loss:.3f} dB at 8 GHz (ngspice AC)")
    assert abs(loss - TARGET_DB[name]) < 0.5


def test_ac_matches_abcd(bench):
    name, folder, _ = bench
    data = channel.read_columns(folder / "ac.txt", 3)
    spice = 2 * np.hypot(data[:, 1], data[:, 2]) / DRIVE
    model = np.abs(channel.s21(name, data[:, 0]))
    assert np.max(np.abs(20 * np.log10(spice / model))) < 0.01


def test_pulse_matches_fft(bench):
    name, folder, _ = bench
    data = channel.read_columns(folder / "tran.txt", 2)
    time, reference = channel.pulse_response(name, UI, EDGE, START, DRIVE / 2)
    result = channel.compare_pulses(time, reference, data[:, 0], data[:, 1])
    print(f"channel_{name}: peak ratio {result['peak_ratio']:.5f}, "
          f"delay {result['delay'] * 1e12:+.3f} ps (ngspice against FFT)")
    assert abs(result["peak_ratio"] - 1) < 0.02
    assert abs(result["delay"]) < 1e-12

    line_delay = sum(piece[1].delay * piece[2] for piece in channel.CHANNELS[name] if piece[0] == "line")
    peak = channel.peak_time(time, reference, int(np.argmax(reference)))
    assert line_delay < peak - START - UI / 2 < line_delay + 0.2e-9


def test_netlist_form(bench):
    name, _, netlist = bench
    lines = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    assert lines[0] == f".subckt channel_{name} in_p in_n out_p out_n ref"
    assert lines[-1] == f".ends channel_{name}"
    body = lines[1:-1]
    assert {line[0] for line in body} <= set("RLCT")
    tlines = [line for line in body if line[0] == "T"]
    assert len(tlines) == 2 * sum(piece[0] == "line" for piece in channel.CHANNELS[name])
    assert all("Z0=50 " in line and line.endswith(" rel=10") for line in tlines)
    assert len(body) < 700


# ---------------------------------------------------------------------------
# Ladder against the distributed line
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["long", "short"])
def test_ladder_matches_distributed_line(name):
    frequency = np.linspace(50e6, 16e9, 320)
    error = 20 * np.log10(np.abs(channel.s21(name, frequency) / channel.distributed_s21(name, frequency)))
    assert np.max(np.abs(error)) < 0.5


def test_branch_fit():
    frequency = np.logspace(np.log10(0.2e9), np.log10(20e9), 200)
    s = 2j * np.pi * frequency
    skin = sum(weight * s / (s + 2 * np.pi * pole) for pole, weight, _ in channel.BRANCHES)
    dielectric = sum(weight * s / (s + 2 * np.pi * pole) for pole, _, weight in channel.BRANCHES)
    root = np.sqrt(frequency / channel.F_REF)
    assert np.max(np.abs(skin.real / root - 1)) < 0.015
    assert np.max(np.abs(skin.imag / root - 1)) < 0.015
    assert np.max(np.abs(dielectric.real / (frequency / channel.F_REF) - 1)) < 0.015


@pytest.mark.parametrize("name", ["long", "short"])
def test_pulse_area_is_dc_gain(name):
    r_dc = sum(piece[1].r_dc * piece[2] for piece in channel.CHANNELS[name] if piece[0] == "line")
    dc_gain = 2 * channel.Z0 / (2 * channel.Z0 + r_dc)
    time, value = channel.pulse_response(name, UI, EDGE, START, 0.5)
    area = np.sum(value) * (time[1] - time[0])
    assert area == pytest.approx(0.5 * UI * dc_gain, rel=1e-3)


@pytest.mark.parametrize("name", ["long", "short"])
def test_mixed_mode_network(name, monkeypatch):
    monkeypatch.setitem(sys.modules, "channel", channel)
    plot_spec = importlib.util.spec_from_file_location("plot_loss", ROOT / "channel" / "plot_loss.py")
    plot_loss = importlib.util.module_from_spec(plot_spec)
    plot_spec.loader.exec_module(plot_loss)
    frequency = skrf.Frequency(1, 16, 16, unit="GHz")
    network = plot_loss.differential_network(name, frequency)
    assert np.allclose(network.s[:, 1, 0], channel.s21(name, frequency.f), atol=1e-12)
    assert np.max(np.abs(network.s[:, 3, 0])) < 1e-9


def test_unknown_channel_is_refused():
    result = subprocess.run([sys.executable, str(SCRIPT), "medium"], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# ---------------------------------------------------------------------------
# Loss reader on known signals
# ---------------------------------------------------------------------------
def write_ac(path, frequency, loss_db, drive=DRIVE, phase=0.0):
    output = drive / 2 * 10 ** (-np.asarray(loss_db) / 20) * np.exp(1j * phase)
    rows = [f"{f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, output)]
    path.write_text("\n".join(rows) + "\n")


def test_loss_reader_known_answer(tmp_path):
    frequency = np.arange(1, 17) * 1e9
    path = tmp_path / "ac.txt"
    write_ac(path, frequency, 2.0 * frequency / 1e9, phase=-2.0)
    assert channel.loss_at(path, 8e9, DRIVE) == pytest.approx(16.0, abs=1e-6)
    assert channel.loss_at(path, 7.5e9, DRIVE) == pytest.approx(15.0, abs=1e-6)

    write_ac(path, frequency, 2.0 * frequency / 1e9, drive=2.0)
    assert channel.loss_at(path, 8e9, 2.0) == pytest.approx(16.0, abs=1e-6)
    assert channel.loss_at(path, 8e9, 1.0) == pytest.approx(16.0 - 6.0206, abs=1e-3)


def test_loss_reader_sign(tmp_path):
    frequency = np.arange(1, 17) * 1e9
    path = tmp_path / "ac.txt"
    write_ac(path, frequency, np.full(16, -6.0206))
    assert channel.loss_at(path, 8e9, DRIVE) == pytest.approx(-6.0206, abs=1e-3)
    write_ac(path, frequency, np.full(16, 6.0206))
    assert channel.loss_at(path, 8e9, DRIVE) == pytest.approx(6.0206, abs=1e-3)


GARBLED = {
    "empty": "",
    "one row": "8e9 0.1 0.0\n",
    "word": "7e9 0.5 0.0\n9e9 abc 0.0\n",
    "nan": "7e9 0.5 0.0\n9e9 nan 0.0\n",
    "columns": "7e9 0.5\n9e9 0.4\n",
    "ragged": "7e9 0.5 0.0\n9e9 0.4\n",
    "falling": "9e9 0.5 0.0\n7e9 0.4 0.0\n",
    "zero": "7e9 0.0 0.0\n9e9 0.0 0.0\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_loss_reader_garbled(tmp_path, case):
    path = tmp_path / "ac.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(RuntimeError):
        channel.loss_at(path, 8e9, DRIVE)


def test_loss_reader_missing_and_out_of_range(tmp_path):
    with pytest.raises(RuntimeError):
        channel.loss_at(tmp_path / "absent.txt", 8e9, DRIVE)
    path = tmp_path / "ac.txt"
    write_ac(path, np.arange(1, 5) * 1e9, np.zeros(4))
    with pytest.raises(RuntimeError):
        channel.loss_at(path, 8e9, DRIVE)


def test_failed_ngspice_run_raises(tmp_path):
    deck = "broken bench\nXmissing a b no_such_subckt\n.control\nac lin 3 1e9 2e9\nwrdata ac.txt v(a)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, deck, ["ac.txt"])
    with pytest.raises(RuntimeError):
        channel.loss_at(tmp_path / "ac.txt", 1.5e9, DRIVE)


# ---------------------------------------------------------------------------
# Pulse tools on known signals
# ---------------------------------------------------------------------------
def gaussian(time, centre, height, width=20e-12):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def test_trapezoid_spectrum_shape():
    step = 0.25e-12
    points = 8000
    frequency = np.fft.rfftfreq(points, step)
    wave = np.fft.irfft(channel.trapezoid_spectrum(frequency, UI, EDGE, START), points) / step
    time = np.arange(points) * step
    assert np.max(wave) == pytest.approx(1.0, abs=0.01)
    assert np.interp(START + EDGE / 2, time, wave) == pytest.approx(0.5, abs=0.01)
    assert np.interp(START + UI + EDGE / 2, time, wave) == pytest.approx(0.5, abs=0.01)
    assert np.interp(START + UI + EDGE, time, wave) == pytest.approx(0.0, abs=0.01)
    assert abs(np.interp(START - 5e-12, time, wave)) < 0.01


def test_compare_known_scale_and_shift():
    time = np.arange(0, 1e-9, 1e-12)
    other_time = np.arange(0, 1e-9, 0.7e-12)
    reference = gaussian(time, 400e-12, 0.3)
    other = gaussian(other_time, 410e-12, 0.15)
    forward = channel.compare_pulses(time, reference, other_time, other)
    assert forward["peak_ratio"] == pytest.approx(0.5, abs=2e-3)
    assert forward["delay"] == pytest.approx(10e-12, abs=0.05e-12)
    backward = channel.compare_pulses(other_time, other, time, reference)
    assert backward["peak_ratio"] == pytest.approx(2.0, abs=8e-3)
    assert backward["delay"] == pytest.approx(-10e-12, abs=0.05e-12)


def test_compare_inverted_pulse():
    time = np.arange(0, 1e-9, 1e-12)
    reference = gaussian(time, 400e-12, 0.3)
    result = channel.compare_pulses(time, reference, time, -reference)
    assert result["peak_ratio"] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_compare_picks_larger_bump(order):
    time = np.arange(0, 1e-9, 1e-12)
    first, second = (0.3, 0.2) if order == "larger first" else (0.2, 0.3)
    reference = gaussian(time, 400e-12, 0.3)
    other = gaussian(time, 300e-12, first) + gaussian(time, 600e-12, second)
    result = channel.compare_pulses(time, reference, time, other)
    assert result["peak_ratio"] == pytest.approx(1.0, abs=2e-3)
    expected = -100e-12 if order == "larger first" else 200e-12
    assert result["delay"] == pytest.approx(expected, abs=0.1e-12)


@pytest.mark.parametrize("case", ["empty", "nan", "length", "zero", "time"])
def test_compare_garbled(case):
    time = np.arange(0, 1e-9, 1e-12)
    reference = gaussian(time, 400e-12, 0.3)
    other_time, other = time, reference.copy()
    if case == "empty":
        other_time, other = time[:0], reference[:0]
    elif case == "nan":
        other[10] = np.nan
    elif case == "length":
        other = other[:-5]
    elif case == "zero":
        reference = np.zeros_like(reference)
    else:
        other_time = time[::-1]
    with pytest.raises(ValueError):
        channel.compare_pulses(time, reference, other_time, other)
