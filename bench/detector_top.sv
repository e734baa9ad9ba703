// ---------------------------------------------------------------------------
// detector_top.sv : open-loop detector gain of the lane model
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module detector_top;
  import lane_params::*;

  localparam int PRBS_UI = 127;

  logic   tick;
  real    time_s, step_ps;
  longint step_index;

  logic [2:0] boost;
  real  v_rx, v_ctle, v_lim;
  real  i_pd, i_pump, g_hold, v_hold;
  int   edge_count, bit_count, transition_count;
  real  edge_time, period, phase_error_ui;
  logic data_bit;

  // -------------------------------------------------------------------------
  // Data path, detector and vtoi, with the clock forced by this bench
  // -------------------------------------------------------------------------
  channel  u_channel  (.tick, .time_s, .v_rx);
  ctle     u_ctle     (.tick, .boost, .v_in(v_rx), .v_out(v_ctle));
  lim_buf  u_lim_buf  (.tick, .v_in(v_ctle), .v_out(v_lim));
  detector u_detector (.tick, .time_s, .v_data(v_lim), .pd_en(1'b1), .edge_count, .edge_time, .period,
                       .data_bit, .bit_count, .i_pd, .transition_count, .phase_error_ui);
  pump     u_pump     (.tick, .pd_en(1'b1), .acq_up(1'b0), .acq_dn(1'b0), .i_pump, .g_hold, .v_hold);

  // -------------------------------------------------------------------------
  // Time step, UI/16 on an exact grid
  // -------------------------------------------------------------------------
  initial begin
    tick = 1'b0;
    time_s = 0.0;
    step_index = 0;
    step_ps = step_s() * 1e12;
    forever begin
      step_index++;
      /* verilator lint_off ZERODLY */
      #(step_index * step_ps - $realtime);
      /* verilator lint_on ZERODLY */
      time_s = step_index * step_ps * 1e-12;
      tick = ~tick;
    end
  end

  // -------------------------------------------------------------------------
  // Settings
  // -------------------------------------------------------------------------
  int  boost_code, settle_periods, search_periods, average_periods;
  real ui, span_s;

  initial begin
    real span_ps;
    ui = positive("ui_s");
    if (!$value$plusargs("boost=%d", boost_code)) boost_code = 4;
    if (boost_code < 0 || boost_code > 7) $fatal(1, "detector_top: +boost must be 0 to 7, got %0d", boost_code);
    boost = 3'(boost_code);
    if (!$value$plusargs("span_ps=%f", span_ps)) span_ps = 6.0;
    if (!(span_ps > 0.0 && span_ps < 0.25 * ui * 1e12)) $fatal(1, "detector_top: +span_ps=%g is out of range", span_ps);
    span_s = span_ps * 1e-12;
    if (!$value$plusargs("settle_periods=%d", settle_periods)) settle_periods = 2;
    if (!$value$plusargs("search_periods=%d", search_periods)) search_periods = 4;
    if (!$value$plusargs("average_periods=%d", average_periods)) average_periods = 4;
    if (settle_periods < 1 || search_periods < 1 || average_periods < 1)
      $fatal(1, "detector_top: period counts must be positive");
  end

  // -------------------------------------------------------------------------
  // Forced clock: one edge a UI at the phase set below
  // -------------------------------------------------------------------------
  real    clock_phase_s, next_edge_s;
  longint edge_index;

  initial begin
    clock_phase_s = 0.0;
    edge_index = 1;
    next_edge_s = ui;
    edge_count = 0;
    edge_time = 0.0;
    period = 0.0;
  end

  always @(posedge tick or negedge tick) begin
    if (next_edge_s <= time_s) begin
      edge_time  <= next_edge_s;
      period     <= ui;
      edge_count <= edge_count + 1;
      edge_index++;
      next_edge_s = edge_index * ui + clock_phase_s;
    end
  end

  // -------------------------------------------------------------------------
  // Data crossings and mean ctrl current
  // -------------------------------------------------------------------------
  real previous_v, crossing_sin, crossing_cos, current_sum;
  int  crossing_total;
  longint current_steps;
  bit  searching, averaging;

  initial begin
    previous_v = 0.0;
    crossing_sin = 0.0;
    crossing_cos = 0.0;
    crossing_total = 0;
    current_sum = 0.0;
    current_steps = 0;
    searching = 1'b0;
    averaging = 1'b0;
  end

  always @(posedge tick or negedge tick) begin
    real crossing_s, angle;
    if (searching && (previous_v > 0.0) != (v_lim > 0.0)) begin
      crossing_s = time_s - step_s() * v_lim / (v_lim - previous_v);
      angle = 2.0 * PI * crossing_s / ui;
      crossing_sin += $sin(angle);
      crossing_cos += $cos(angle);
      crossing_total++;
    end
    previous_v = v_lim;
    if (averaging) begin
      current_sum += i_pd + i_pump;
      current_steps++;
    end
  end

  // -------------------------------------------------------------------------
  // Run: find the mean crossing, then average at lock - span, lock, lock + span
  // -------------------------------------------------------------------------
  task automatic wait_ui(int count);
    /* verilator lint_off ZERODLY */
    #(count * ui * 1e12);
    /* verilator lint_on ZERODLY */
  endtask

  initial begin
    real crossing_s, lock_s, offsets[3];

    #(1);    // after the settings are read
    wait_ui(settle_periods * PRBS_UI);
    searching = 1'b1;
    wait_ui(search_periods * PRBS_UI);
    searching = 1'b0;
    if (crossing_total < search_periods * 32)
      $fatal(1, "detector_top: %0d data crossings in %0d PRBS7 periods", crossing_total, search_periods);

    // The detector's current is zero for an edge half a UI after the mean crossing.
    crossing_s = $atan2(crossing_sin, crossing_cos) * ui / (2.0 * PI);
    lock_s = crossing_s + 0.5 * ui;
    lock_s = lock_s - ui * $floor(lock_s / ui);
    $display("lock_phase_ps = %.4f", lock_s * 1e12);
    $display("crossings = %0d", crossing_total);

    offsets = '{-span_s, 0.0, span_s};
    foreach (offsets[k]) begin
      clock_phase_s = lock_s + offsets[k];
      wait_ui(4);
      current_sum = 0.0;
      current_steps = 0;
      averaging = 1'b1;
      wait_ui(average_periods * PRBS_UI);
      averaging = 1'b0;
      $display("point%0d_phase_ps = %.4f", k, offsets[k] * 1e12);
      $display("point%0d_current_a = %.6e", k, current_sum / current_steps);
    end

    $display("end_ns = %.1f", $realtime / 1000.0);
    $finish;
  end

endmodule
