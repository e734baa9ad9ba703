# ---------------------------------------------------------------------------
# test_model.py : known answers of the lane model's blocks in Icarus
# ---------------------------------------------------------------------------
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
TYPICAL = ROOT / "tests" / "cases" / "model_typical"
SOURCES = ["lane_params.sv", "channel.sv", "ctle.sv", "lim_buf.sv", "sig_det.sv", "detector.sv",
           "pump.sv", "loop_filter.sv", "vco.sv", "deser.sv", "lane_model.sv"]

UI = 62.5e-12
DT = UI / 16

PROBE = """`timescale 1ps/1fs
module probe;
  import lane_params::*;
  logic   tick = 1'b0;
  real    time_s = 0.0;
  longint n = 0;
  real    step_ps;

  task automatic step();
    n++;
    #(n * step_ps - $realtime);
    time_s = n * step_ps * 1e-12;
    tick = ~tick;
    #0.5;
  endtask

{body}
endmodule
"""


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
@pytest.fixture(autouse=True)
def _icarus_required():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model tests")


def params_folder(tmp_path, changes=None, drop=(), files=None):
    """A copy of the typical folder with some values changed or left out."""
    folder = tmp_path / "params"
    shutil.copytree(TYPICAL, folder, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    lines = []
    for line in (folder / "model.params").read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in drop:
            continue
        if words and changes and words[0] in changes:
            line = f"{words[0]} {changes[words[0]]}"
        lines.append(line)
    (folder / "model.params").write_text("\n".join(lines) + "\n")
    for name, text in (files or {}).items():
        if text is None:
            (folder / name).unlink()
        else:
            (folder / name).write_text(text)
    return folder


def run(tmp_path, top, plusargs=(), sources=SOURCES, top_name="probe"):
    source = tmp_path / "probe.sv"
    source.write_text(top)
    binary = tmp_path / "probe.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top_name, "-o", str(binary)]
                           + [str(MODEL / name) for name in sources] + [str(source)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), capture_output=True, text=True,
                          cwd=tmp_path, timeout=600)
    return done.returncode, done.stdout + done.stderr


def values(log, tag):
    found = [[float(x) for x in line.split()[1:]] for line in log.splitlines() if line.startswith(tag + " ")]
    assert found, f"no {tag} lines in\n{log}"
    return np.array(found)


# ---------------------------------------------------------------------------
# lim_buf: single pole and tanh
# ---------------------------------------------------------------------------
LIM_TOP = """  real v_in = 0.0, v_out;
  lim_buf u (.tick, .v_in, .v_out);
  initial begin
    real amplitude;
    void'($value$plusargs("amplitude=%f", amplitude));
    step_ps = step_s() * 1e12;
    step();
    v_in = amplitude;
    repeat (400) begin
      step();
      $display("out %.9e %.9e", time_s, v_out);
    end
    $finish;
  end
"""


def test_lim_buf_single_pole_step(tmp_path):
    folder = params_folder(tmp_path, {"lim_gain": 2.0, "lim_vlim_v": 100.0, "lim_fp_hz": 5e9})
    code, log = run(tmp_path, PROBE.format(body=LIM_TOP), [f"+params={folder}", "+amplitude=0.001"])
    assert code == 0, log
    out = values(log, "out")
    tau = 1.0 / (2 * math.pi * 5e9)
    # the bilinear pole sees the step half a step before the first printed output
    t = out[:, 0] - out[0, 0] + DT / 2
    expected = 2e-3 * (1 - np.exp(-t / tau))
    assert np.max(np.abs(out[:, 1] - expected)) < 0.005 * 2e-3
    assert abs(out[-1, 1] - 2e-3) < 1e-6


@pytest.mark.parametrize("amplitude", [0.05, -0.02])
def test_lim_buf_tanh(tmp_path, amplitude):
    folder = params_folder(tmp_path, {"lim_gain": 5.6, "lim_vlim_v": 0.3, "lim_fp_hz": 40e9})
    code, log = run(tmp_path, PROBE.format(body=LIM_TOP), [f"+params={folder}", f"+amplitude={amplitude}"])
    assert code == 0, log
    final = values(log, "out")[-1, 1]
    assert final == pytest.approx(0.3 * math.tanh(5.6 * amplitude / 0.3), rel=1e-3)


# ---------------------------------------------------------------------------
# ctle: DC through both tanh stages, and the pole-zero gain at 8 GHz
# ---------------------------------------------------------------------------
CTLE_TOP = """  real v_in = 0.0, v_out;
  logic [2:0] boost;
  ctle u (.tick, .boost, .v_in, .v_out);
  initial begin
    real amplitude, freq;
    int code;
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("freq=%f", freq));
    void'($value$plusargs("code=%d", code));
    boost = 3'(code);
    step_ps = step_s() * 1e12;
    repeat (4096) begin
      step();
      v_in = freq > 0.0 ? amplitude * $sin(2.0 * PI * freq * time_s) : amplitude;
      $display("out %.9e %.9e", time_s, v_out);
    end
    $finish;
  end
"""


def stage_gain(folder, code, f):
    table = {}
    for line in (folder / "model.params").read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            table[words[0]] = float(words[1])
    prefix = f"ctle_c{code}_"
    s = 2j * math.pi * f
    return abs(table[prefix + "gain"] * (1 + s / (2 * math.pi * table[prefix + "fz_hz"]))
               / ((1 + s / (2 * math.pi * table[prefix + "fp1_hz"]))
                  * (1 + s / (2 * math.pi * table[prefix + "fp2_hz"])))), table


def test_ctle_dc_through_both_stages(tmp_path):
    folder = params_folder(tmp_path)
    code, log = run(tmp_path, PROBE.format(body=CTLE_TOP), [f"+params={folder}", "+amplitude=0.2", "+code=6"])
    assert code == 0, log
    gain, table = stage_gain(folder, 6, 0.0)
    first = table["ctle1_vlim_v"] * math.tanh(gain * 0.2 / table["ctle1_vlim_v"])
    second = table["ctle2_vlim_v"] * math.tanh(gain * first / table["ctle2_vlim_v"])
    assert values(log, "out")[-1, 1] == pytest.approx(second, rel=1e-3)


@pytest.mark.parametrize("boost", [1, 7])
def test_ctle_peaking_at_8ghz(tmp_path, boost):
    folder = params_folder(tmp_path, {"ctle1_vlim_v": 100.0, "ctle2_vlim_v": 100.0})
    code, log = run(tmp_path, PROBE.format(body=CTLE_TOP),
                    [f"+params={folder}", "+amplitude=0.001", "+freq=8e9", f"+code={boost}"])
    assert code == 0, log
    out = values(log, "out")[-2048:, 1]
    gain, _ = stage_gain(folder, boost, 8e9)
    assert 0.5 * (out.max() - out.min()) == pytest.approx(1e-3 * gain ** 2, rel=0.02)


# ---------------------------------------------------------------------------
# vco: frequency from the band tables
# ---------------------------------------------------------------------------
VCO_TOP = """  real v_ctrl, edge_time, period;
  int edge_count;
  logic [2:0] band;
  vco u (.tick, .time_s, .band, .v_ctrl, .edge_count, .edge_time, .period);
  initial begin
    int b;
    real first;
    void'($value$plusargs("band=%d", b));
    void'($value$plusargs("ctrl=%f", v_ctrl));
    band = 3'(b);
    step_ps = step_s() * 1e12;
    repeat (64) step();
    first = edge_time;
    b = edge_count;
    repeat (16 * 400) step();
    $display("vco %d %.9e", edge_count - b, edge_time - first);
    $finish;
  end
"""


def table_frequency(band, ctrl):
    rows = np.loadtxt(TYPICAL / f"vco_band{band}.table")
    return float(np.interp(ctrl, rows[:, 0], rows[:, 1]))


@pytest.mark.parametrize("band,ctrl", [(2, 0.9), (5, 0.55), (1, 2.0)])
def test_vco_frequency_from_table(tmp_path, band, ctrl):
    folder = params_folder(tmp_path, {"vco_rj_s": 0.0})
    code, log = run(tmp_path, PROBE.format(body=VCO_TOP), [f"+params={folder}", f"+band={band}", f"+ctrl={ctrl}"])
    assert code == 0, log
    edges, span = values(log, "vco")[0]
    assert edges / span == pytest.approx(table_frequency(band, min(ctrl, 1.5)), rel=1e-4)


# ---------------------------------------------------------------------------
# deser: divider ratios and rx_data bit order
# ---------------------------------------------------------------------------
DESER_TOP = """  logic data_bit = 1'b0, rx_clk, div_clk;
  logic [63:0] rx_data;
  int bit_count = 0;
  deser u (.tick, .data_bit, .bit_count, .rx_clk, .div_clk, .rx_data);
  always @(negedge rx_clk) begin
    #0.2;
    $display("word %0d %b", bit_count, rx_data);
  end
  always @(posedge rx_clk) $display("rx_rise %0d", bit_count);
  always @(rx_data) $display("launch %0d %0d", bit_count, rx_clk);
  always @(posedge div_clk) $display("div_rise %0d", bit_count);
  initial begin
    step_ps = 3.90625;
    for (int i = 0; i < 1024; i++) begin
      data_bit = ((i * 37) % 11) > 4;
      bit_count = bit_count + 1;
      step();
      repeat (3) step();
    end
    $finish;
  end
"""


def test_deser_ratios_and_bit_order(tmp_path):
    code, log = run(tmp_path, PROBE.format(body=DESER_TOP), sources=["lane_params.sv", "deser.sv"])
    assert code == 0, log
    sent = [int(((i * 37) % 11) > 4) for i in range(1024)]
    rx_rise = values(log, "rx_rise")[:, 0]
    div_rise = values(log, "div_rise")[:, 0]
    assert set(np.diff(rx_rise)) == {64}
    assert set(np.diff(div_rise)) == {128}
    # rx_data moves only as rx_clk falls (the first line is its start-up value)
    launch = values(log, "launch")[1:]
    assert set(launch[:, 0] % 64) == {32} and set(launch[:, 1]) == {0}
    words = [line.split()[1:] for line in log.splitlines() if line.startswith("word ")]
    assert len(words) > 10
    for count, text in words[1:]:
        count = int(count)
        assert count % 64 == 32
        start = count - 32 - 64
        # rx_data[63] is printed first
        assert [int(c) for c in reversed(text)] == sent[start:start + 64]


def test_deser_word_order_is_not_symmetric(tmp_path):
    sent = [int(((i * 37) % 11) > 4) for i in range(128)]
    assert sent[0:64] != sent[0:64][::-1]
    branch_swapped = [sent[(n // 8) * 8 + (7 - n % 8)] for n in range(64)]
    assert branch_swapped != sent[0:64]


# ---------------------------------------------------------------------------
# pump and loop_filter
# ---------------------------------------------------------------------------
FILTER_TOP = """  logic pd_en = 1'b0, acq_up = 1'b0, acq_dn = 1'b0;
  real i_pd = 0.0, i_pump, g_hold, v_hold, v_ctrl;
  pump        p (.tick, .pd_en, .acq_up, .acq_dn, .i_pump, .g_hold, .v_hold);
  loop_filter f (.tick, .i_pd, .i_pump, .g_hold, .v_hold, .v_ctrl);
  initial begin
    int up, dn, steps = 16 * 16000;
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("up=%d", up));
    void'($value$plusargs("dn=%d", dn));
    acq_up = up[0];
    acq_dn = dn[0];
    step_ps = step_s() * 1e12;
    for (int i = 0; i < steps; i++) begin
      step();
      if (i % 1600 == 0) $display("ctrl %.9e %.9e", time_s, v_ctrl);
    end
    $finish;
  end
"""


@pytest.mark.parametrize("up,dn,sign", [(1, 0, 1), (0, 1, -1)])
def test_pump_slope(tmp_path, up, dn, sign):
    folder = params_folder(tmp_path, {"leak_a": 0.0, "pump_a": 10e-6})
    code, log = run(tmp_path, PROBE.format(body=FILTER_TOP),
                    [f"+params={folder}", f"+up={up}", f"+dn={dn}", "+ctrl_start=mid", "+steps=102400"])
    assert code == 0, log
    out = values(log, "ctrl")
    late = out[out[:, 0] > 100e-9]
    slope = np.polyfit(late[:, 0], late[:, 1], 1)[0]
    assert slope == pytest.approx(sign * 10e-6 / (20e-12 + 0.3e-12), rel=0.01)


@pytest.mark.parametrize("start", ["low", "high"])
def test_hold_pulls_ctrl_to_mid_range(tmp_path, start):
    folder = params_folder(tmp_path, {"hold_r_ohm": 2e3})
    code, log = run(tmp_path, PROBE.format(body=FILTER_TOP),
                    [f"+params={folder}", "+up=1", "+dn=1", f"+ctrl_start={start}"])
    assert code == 0, log
    out = values(log, "ctrl")
    # R + hold_r on 20 pF: 106 ns, and the run is 1 us
    assert out[-1, 1] == pytest.approx(0.9 - 20e-9 * 2e3, abs=1e-3)


def test_leakage_with_detector_off(tmp_path):
    folder = params_folder(tmp_path, {"leak_a": -50e-9})
    code, log = run(tmp_path, PROBE.format(body=FILTER_TOP),
                    [f"+params={folder}", "+ctrl_start=mid", "+steps=102400"])
    assert code == 0, log
    out = values(log, "ctrl")
    slope = np.polyfit(out[:, 0], out[:, 1], 1)[0]
    assert slope == pytest.approx(-50e-9 / 20.3e-12, rel=0.02)


# ---------------------------------------------------------------------------
# detector: sign and size of the vtoi current against phase error
# ---------------------------------------------------------------------------
DETECTOR_TOP = """  real v_data = -0.3, edge_time = 0.0, period, i_pd, phase_error_ui;
  int edge_count = 0, bit_count, transition_count;
  logic pd_en = 1'b1, data_bit;
  detector u (.tick, .time_s, .v_data, .pd_en, .edge_count, .edge_time, .period,
              .data_bit, .bit_count, .i_pd, .transition_count, .phase_error_ui);
  initial begin
    real late, next_edge;
    int  seen;
    void'($value$plusargs("late_ui=%f", late));
    step_ps = step_s() * 1e12;
    period = 62.5e-12;
    next_edge = (40 + late) * period;
    seen = 0;
    for (int i = 0; i < 16 * 64; i++) begin
      // data toggles at the start of every UI
      v_data = ((i / 16) % 2) ? 0.3 : -0.3;
      if (time_s >= next_edge) begin
        edge_time = next_edge;
        edge_count++;
        next_edge += period;
      end
      step();
      if (transition_count != seen) begin
        seen = transition_count;
        $display("pd %.9e %.9e %0d", i_pd, phase_error_ui, data_bit);
      end
    end
    $finish;
  end
"""


@pytest.mark.parametrize("late", [0.6, 0.35])
def test_detector_current_against_phase(tmp_path, late):
    folder = params_folder(tmp_path, {"pd_offset_s": 0.0, "duty_offset_s": 0.0})
    code, log = run(tmp_path, PROBE.format(body=DETECTOR_TOP), [f"+params={folder}", f"+late_ui={late}"])
    assert code == 0, log
    out = values(log, "pd")[4:]
    # the data crosses zero half a step after each UI boundary
    error_ui = late - 0.5 - 0.5 / 16
    expected = 6e-6 * 2 * math.pi * error_ui / (64 / 127)
    assert np.median(out[:, 0]) == pytest.approx(expected, rel=0.02)
    assert np.median(out[:, 1]) == pytest.approx(error_ui, abs=0.005)


def test_detector_offset_moves_the_sampling_phase(tmp_path):
    folder = params_folder(tmp_path, {"pd_offset_s": 5e-12, "duty_offset_s": 1e-12})
    code, log = run(tmp_path, PROBE.format(body=DETECTOR_TOP), [f"+params={folder}", "+late_ui=0.5"])
    assert code == 0, log
    out = values(log, "pd")[4:]
    assert np.median(out[:, 1]) == pytest.approx(-0.5 / 16 + 6e-12 / UI, abs=0.005)


def test_detector_offset_moves_the_sampled_bit(tmp_path):
    bits = []
    for offset in (0.0, 6e-12):
        folder = params_folder(tmp_path / f"offset_{offset}", {"pd_offset_s": offset, "duty_offset_s": 0.0})
        code, log = run(tmp_path / f"offset_{offset}", PROBE.format(body=DETECTOR_TOP),
                        [f"+params={folder}", "+late_ui=0.96"])
        assert code == 0, log
        bits.append(values(log, "pd")[4:, 2])
    # the clock edge sits 4.4 ps before a data crossing, so 6 ps of offset samples the next bit
    assert bits[0].size > 10 and np.all(bits[0] + bits[1] == 1)


# ---------------------------------------------------------------------------
# channel: superposition of the step response
# ---------------------------------------------------------------------------
CHANNEL_TOP = """  real v_rx;
  int  ui_count = 8;
  channel u (.tick, .time_s, .v_rx);
  initial begin
    void'($value$plusargs("ui=%d", ui_count));
    step_ps = step_s() * 1e12;
    repeat (16 * ui_count) begin
      step();
      $display("rx %.9e %.9e", time_s, v_rx);
    end
    $finish;
  end
"""


def test_channel_superposition(tmp_path):
    step = np.minimum(np.arange(96 * 16) / 32.0, 1.0) * 0.8
    folder = params_folder(tmp_path, {"driver_rj_s": 0.0, "noise_v_rms": 0.0, "no_input_offset_v": 0.0},
                           files={"channel_long.step": "".join(f"{v:.6e}\n" for v in step)})
    bits = tmp_path / "bits.txt"
    bits.write_text("1101\n")
    code, log = run(tmp_path, PROBE.format(body=CHANNEL_TOP), [f"+params={folder}", f"+bits={bits}"])
    assert code == 0, log
    out = values(log, "rx")
    t = out[:, 0]

    def s(x):
        return np.interp(x / DT, np.arange(step.size), step, left=0.0)

    pattern = [1, 1, 0, 1, 1, 1, 0, 1]
    level, expected = 0.0, np.zeros_like(t)
    for index, b in enumerate(pattern):
        target = 1.0 if b else -1.0
        expected += 0.5 * (target - level) * s(t - index * UI)
        level = target
    assert np.max(np.abs(out[:, 1] - expected)) < 1e-6


def test_channel_input_removed_and_returned(tmp_path):
    step = np.minimum(np.arange(96 * 16) / 32.0, 1.0) * 0.8
    folder = params_folder(tmp_path, {"driver_rj_s": 0.0, "noise_v_rms": 0.0, "no_input_offset_v": 0.0},
                           files={"channel_long.step": "".join(f"{v:.6e}\n" for v in step)})
    bits = tmp_path / "bits.txt"
    bits.write_text("1\n")
    off_ui, on_ui = 2, 5
    code, log = run(tmp_path, PROBE.format(body=CHANNEL_TOP),
                    [f"+params={folder}", f"+bits={bits}", f"+input_off_us={off_ui * UI * 1e6 - 1e-9}",
                     f"+input_on_us={on_ui * UI * 1e6 - 1e-9}"])
    assert code == 0, log
    out = values(log, "rx")
    t = out[:, 0]
    s = np.interp(t / DT, np.arange(step.size), step)
    s_off = np.interp((t - off_ui * UI) / DT, np.arange(step.size), step, left=0.0)
    s_on = np.interp((t - on_ui * UI) / DT, np.arange(step.size), step, left=0.0)
    expected = 0.5 * s - 0.5 * s_off + 0.5 * s_on
    assert np.max(np.abs(out[:, 1] - expected)) < 1e-6


def test_channel_sinusoidal_jitter_moves_edges(tmp_path):
    step = np.minimum(np.arange(96 * 16) / 2.0, 1.0) * 0.8
    folder = params_folder(tmp_path, {"driver_rj_s": 0.0, "noise_v_rms": 0.0, "no_input_offset_v": 0.0},
                           files={"channel_long.step": "".join(f"{v:.6e}\n" for v in step)})
    bits = tmp_path / "bits.txt"
    bits.write_text("10\n")
    code, log = run(tmp_path, PROBE.format(body=CHANNEL_TOP),
                    [f"+params={folder}", f"+bits={bits}", "+sj_uipp=0.5", "+sj_hz=1e9"])
    assert code == 0, log
    out = values(log, "rx")
    t, v = out[:, 0], out[:, 1]
    found = []
    for i in np.nonzero((v[1:] >= 0) != (v[:-1] >= 0))[0]:
        found.append(t[i] + (t[i + 1] - t[i]) * v[i] / (v[i] - v[i + 1]))
    # each edge crosses zero one step into its two-step ramp
    edges = np.array(found) - DT
    index = np.arange(1, edges.size + 1)
    expected = index * UI + 0.25 * UI * np.sin(2 * math.pi * 1e9 * index * UI)
    assert edges.size >= 6
    assert np.max(np.abs(edges - expected)) < 0.2e-12


def test_channel_pattern_is_the_lane_bench_prbs7(tmp_path):
    sys.path.insert(0, str(ROOT / "bench"))
    import measure
    step = np.minimum(np.arange(96 * 16) / 2.0, 1.0) * 0.8
    folder = params_folder(tmp_path, {"driver_rj_s": 0.0, "noise_v_rms": 0.0, "no_input_offset_v": 0.0},
                           files={"channel_long.step": "".join(f"{v:.6e}\n" for v in step)})
    code, log = run(tmp_path, PROBE.format(body=CHANNEL_TOP), [f"+params={folder}", "+ui=260"])
    assert code == 0, log
    out = values(log, "rx")
    middle = np.interp((np.arange(260) + 0.5) * UI, out[:, 0], out[:, 1])
    assert np.allclose(np.abs(middle), 0.4, atol=1e-6)
    assert (middle > 0).astype(int).tolist() == measure.prbs7(260)


def test_channel_input_off_gives_offset_only(tmp_path):
    folder = params_folder(tmp_path, {"noise_v_rms": 0.0, "no_input_offset_v": 0.3e-3})
    code, log = run(tmp_path, PROBE.format(body=CHANNEL_TOP), [f"+params={folder}", "+input=off"])
    assert code == 0, log
    assert np.allclose(values(log, "rx")[:, 1], 0.3e-3, atol=1e-9)


# ---------------------------------------------------------------------------
# sig_det: hysteresis
# ---------------------------------------------------------------------------
SD_TOP = """  real v_in = 0.0;
  logic sd;
  sig_det u (.tick, .v_in, .sd);
  initial begin
    real level[3];
    level[0] = 0.06; level[1] = 0.042; level[2] = 0.03;
    step_ps = step_s() * 1e12;
    for (int k = 0; k < 3; k++) begin
      for (int i = 0; i < 16 * 256; i++) begin
        v_in = (i % 16 < 8) ? level[k] : -level[k];
        step();
      end
      $display("sd %0d %0d", k, sd);
    end
    $finish;
  end
"""


def test_sig_det_hysteresis(tmp_path):
    folder = params_folder(tmp_path, {"sd_assert_v": 0.1, "sd_deassert_v": 0.07})
    code, log = run(tmp_path, PROBE.format(body=SD_TOP), [f"+params={folder}"])
    assert code == 0, log
    # 120 mVpp asserts, 84 mVpp holds, 60 mVpp deasserts
    assert values(log, "sd")[:, 1].tolist() == [1, 1, 0]


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------
LANE_TOP = """`timescale 1ps/1fs
module lane_top;
  logic div_clk, rx_clk, sd;
  logic [63:0] rx_data;
  real stop_ps = 2000.0;
  lane_model u (.band(3'd2), .boost(3'd4), .pd_en(1'b0), .acq_up(1'b0), .acq_dn(1'b0),
                .seq_state(4'bxxxx), .seq_counting(1'b1), .div_clk, .rx_clk, .rx_data, .sd);
  initial begin
    void'($value$plusargs("stop_ps=%f", stop_ps));
    #(stop_ps);
    $display("ran");
    $finish;
  end
endmodule
"""

BAD_CASES = {
    "missing_name":   dict(drop=["kpd_a_per_rad"], match="no kpd_a_per_rad"),
    "garbled_value":  dict(changes={"filter_r_ohm": "3.3k"}, match="not 'name value'"),
    "extra_word":     dict(changes={"pump_a": "10e-6 A"}, match="not 'name value'"),
    "missing_table":  dict(files={"vco_band3.table": None}, match="vco_band3.table"),
    "falling_table":  dict(files={"vco_band4.table": "0.3 14e9\n0.9 15e9\n0.6 15.5e9\n"}, match="rising ctrl"),
    "garbled_step":   dict(files={"channel_long.step": "0.0\n0.1\nhalf\n0.8\n"}, match="not numeric"),
    "missing_step":   dict(files={"channel_long.step": None}, match="channel_long.step"),
}


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_parameter_folder_fails(tmp_path, case):
    spec = dict(BAD_CASES[case])
    match = spec.pop("match")
    folder = params_folder(tmp_path, **spec)
    code, log = run(tmp_path, LANE_TOP, [f"+params={folder}"], top_name="lane_top")
    assert code != 0, log
    assert "ran" not in log.split()
    assert re.search(re.escape(match), log), log


def test_missing_params_plusarg_fails(tmp_path):
    code, log = run(tmp_path, LANE_TOP, [], top_name="lane_top")
    assert code != 0 and "+params=DIR" in log, log


def test_typical_folder_runs(tmp_path):
    code, log = run(tmp_path, LANE_TOP, [f"+params={TYPICAL}"], top_name="lane_top")
    assert code == 0 and "ran" in log.split(), log


# ---------------------------------------------------------------------------
# Outputs of a short whole-lane run, and the Verilator build
# ---------------------------------------------------------------------------
def test_trace_and_ctle_dump(tmp_path):
    code, log = run(tmp_path, LANE_TOP, [f"+params={TYPICAL}", "+stop_ps=12100", "+trace=trace.txt",
                                         "+ctle_dump=ctle.txt", "+ctrl_start=high"], top_name="lane_top")
    assert code == 0, log
    rows = [line.split() for line in (tmp_path / "trace.txt").read_text().splitlines()]
    assert len(rows) == 3 and all(len(row) == 9 for row in rows)
    assert [float(row[0]) for row in rows] == pytest.approx([4.0, 8.0, 12.0])
    assert [row[1] for row in rows] == ["2"] * 3 and [row[3] for row in rows] == ["4"] * 3
    assert float(rows[0][2]) == pytest.approx(1.5, abs=1e-3)
    assert [row[7:] for row in rows] == [["-1", "1"]] * 3
    dump = np.loadtxt(tmp_path / "ctle.txt")
    assert np.allclose(np.diff(dump[:, 0]), DT, rtol=1e-6)
    assert dump[:, 1].max() > 0.05 and dump[:, 1].min() < -0.05


def test_verilator_lint():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is needed for the model lint")
    done = subprocess.run(["verilator", "--lint-only", "--timing", "--top-module", "lane_model"]
                          + [str(MODEL / name) for name in SOURCES], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
