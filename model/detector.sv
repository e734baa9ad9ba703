// ---------------------------------------------------------------------------
// detector.sv : retiming sampler and Hogge detector with vtoi
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module detector (
  input  logic tick,
  input  real  time_s,
  input  real  v_data,
  input  logic pd_en,
  input  int   edge_count,
  input  real  edge_time,
  input  real  period,
  output logic data_bit,
  output int   bit_count,
  output real  i_pd,
  output int   transition_count,
  output real  phase_error_ui
);
  import lane_params::*;

  localparam int  HISTORY   = 64;
  localparam int  CROSSINGS = 16;
  localparam int  PENDING   = 16;
  localparam real DENSITY   = 64.0 / 127.0;

  real ui, dt, kpd, offset;

  // data history and its zero crossings
  real history_v[HISTORY];
  int  newest;
  real newest_time;
  real crossing[CROSSINGS];
  int  crossing_index;

  // VCO edges waiting for their data
  real pending_time[PENDING];
  real pending_period[PENDING];
  int  pending_head, pending_total, edges_seen;
  real last_edge;

  function automatic real data_at(real t);
    real back, fraction;
    int  i, a, b;
    back = (newest_time - t) / dt;
    if (back < 0.0) back = 0.0;
    if (back > HISTORY - 2) back = HISTORY - 2;
    i = int'($floor(back));
    fraction = back - i;
    a = (newest - i + HISTORY) % HISTORY;
    b = (a - 1 + HISTORY) % HISTORY;
    return history_v[a] + fraction * (history_v[b] - history_v[a]);
  endfunction

  initial begin
    ui  = positive("ui_s");
    dt  = step_s();
    kpd = value("kpd_a_per_rad");
    offset = value("pd_offset_s") + value("duty_offset_s");
    if (offset > 0.5 * ui || offset < -0.5 * ui)
      $fatal(1, "lane_model: detector offset %g s is beyond half a UI", offset);
    foreach (history_v[i]) history_v[i] = 0.0;
    foreach (crossing[i]) crossing[i] = -1.0;
    newest = 0;
    newest_time = 0.0;
    crossing_index = 0;
    pending_head = 0;
    pending_total = 0;
    edges_seen = 0;
    last_edge = -1.0;
    data_bit = 1'b0;
    bit_count = 0;
    i_pd = 0.0;
    transition_count = 0;
    phase_error_ui = 0.0;
  end

  always @(posedge tick or negedge tick) begin
    real previous, t_edge, t_period, t_cross, error_s;
    int  slot;

    // data history and crossings
    previous = history_v[newest];
    newest = (newest + 1) % HISTORY;
    history_v[newest] = v_data;
    newest_time = time_s;
    if ((previous > 0.0) != (v_data > 0.0)) begin
      crossing_index = (crossing_index + 1) % CROSSINGS;
      crossing[crossing_index] = time_s - dt * v_data / (v_data - previous);
    end

    // queue the VCO edge
    if (edge_count != edges_seen) begin
      if (pending_total == PENDING) $fatal(1, "lane_model: detector edge queue overflow");
      slot = (pending_head + pending_total) % PENDING;
      pending_time[slot] = edge_time;
      pending_period[slot] = period;
      pending_total++;
      edges_seen = edge_count;
    end

    // one edge a step, once the data at its sampling time is in
    if (pending_total > 0 && pending_time[pending_head] + offset <= time_s
        && pending_time[pending_head] <= time_s) begin
      t_edge = pending_time[pending_head];
      t_period = pending_period[pending_head];
      pending_head = (pending_head + 1) % PENDING;
      pending_total--;

      // retiming flop at the offset sampling phase
      data_bit  <= data_at(t_edge + offset) > 0.0;
      bit_count <= bit_count + 1;

      // latest transition since the previous edge
      t_cross = -1.0;
      for (int i = 0; i < CROSSINGS; i++) begin
        slot = (crossing_index - i + CROSSINGS) % CROSSINGS;
        if (crossing[slot] > last_edge && crossing[slot] <= t_edge) begin
          t_cross = crossing[slot];
          break;
        end
      end
      last_edge = t_edge;

      // i = kpd 2 pi e / T, scaled so that its PRBS7 mean is kpd phi
      if (t_cross >= 0.0) begin
        error_s = t_edge - t_cross - 0.5 * t_period;
        i_pd <= pd_en === 1'b1 ? kpd * 2.0 * PI * error_s / t_period / DENSITY : 0.0;
        phase_error_ui <= (error_s + offset) / ui;
        transition_count <= transition_count + 1;
      end else begin
        i_pd <= 0.0;
      end
    end
  end

endmodule
