// ---------------------------------------------------------------------------
// vco.sv : banded VCO, phase as the integral of frequency
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module vco (
  input  logic       tick,
  input  real        time_s,
  input  logic [2:0] band,
  input  real        v_ctrl,
  output int         edge_count,
  output real        edge_time,
  output real        period
);
  import lane_params::*;

  localparam int TABLE_POINTS = 1024;

  real ctrl_table[8][TABLE_POINTS];
  real freq_table[8][TABLE_POINTS];
  int  points[8];
  int  cursor[8];
  int  band_now;
  real dt, rj, phase;
  longint unsigned jitter_state;

  function automatic real normal_jitter();
    real u1, u2;
    jitter_state = advance(jitter_state); u1 = uniform(jitter_state);
    jitter_state = advance(jitter_state); u2 = uniform(jitter_state);
    return gaussian(u1, u2);
  endfunction

  // linear between table rows, held at both ends
  function automatic real table_frequency(int b, real v);
    int  i;
    real fraction;
    if (v <= ctrl_table[b][0]) return freq_table[b][0];
    if (v >= ctrl_table[b][points[b] - 1]) return freq_table[b][points[b] - 1];
    i = cursor[b];
    while (i > 0 && v < ctrl_table[b][i]) i--;
    while (i < points[b] - 2 && v >= ctrl_table[b][i + 1]) i++;
    cursor[b] = i;
    fraction = (v - ctrl_table[b][i]) / (ctrl_table[b][i + 1] - ctrl_table[b][i]);
    return freq_table[b][i] + fraction * (freq_table[b][i + 1] - freq_table[b][i]);
  endfunction

  initial begin
    string name;
    int    rows;
    dt = step_s();
    rj = value("vco_rj_s");
    for (int b = 0; b < 8; b++) begin
      name = $sformatf("vco_band%0d.table", b);
      rows = read_columns(name, 2);
      if (rows > TABLE_POINTS) $fatal(1, "lane_model: %s is longer than %0d rows", name, TABLE_POINTS);
      points[b] = rows;
      cursor[b] = 0;
      for (int i = 0; i < rows; i++) begin
        ctrl_table[b][i] = column[2 * i];
        freq_table[b][i] = column[2 * i + 1];
        if (!(freq_table[b][i] > 0.0)) $fatal(1, "lane_model: %s row %0d has no positive frequency", name, i + 1);
        if (i > 0 && !(ctrl_table[b][i] > ctrl_table[b][i - 1]))
          $fatal(1, "lane_model: %s is not in rising ctrl at row %0d", name, i + 1);
      end
    end
    jitter_state = seed_stream(21);
    band_now = 0;
    phase = 0.0;
    edge_count = 0;
    edge_time = 0.0;
    period = 1.0 / table_frequency(0, 0.0);
  end

  // -------------------------------------------------------------------------
  // phase(t) = integral of f(band, ctrl), an edge at every whole cycle
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    real f;
    if (!$isunknown(band)) band_now = int'(band);
    f = table_frequency(band_now, v_ctrl);
    phase += f * dt;
    if (phase >= 1.0) begin
      phase -= 1.0;
      edge_time  <= time_s - phase / f + rj * normal_jitter();
      edge_count <= edge_count + 1;
    end
    period <= 1.0 / f;
  end

endmodule
