// ---------------------------------------------------------------------------
// lane_model.sv : real-number model of the remcdr lane
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lane_model (
  input  logic [2:0]  band,
  input  logic [2:0]  boost,
  input  logic        pd_en,
  input  logic        acq_up,
  input  logic        acq_dn,
  input  logic [3:0]  seq_state,
  input  logic        seq_counting,
  output logic        div_clk,
  output logic        rx_clk,
  output logic [63:0] rx_data,
  output logic        sd
);
  import lane_params::*;

  localparam int TRACE_STEPS = 64 * STEPS_PER_UI;

  logic   tick;
  real    time_s, step_ps;
  longint step_index;

  real  v_rx, v_ctle, v_lim;
  real  i_pd, i_pump, g_hold, v_hold, v_ctrl;
  int   edge_count, bit_count, transition_count;
  real  edge_time, period, phase_error_ui;
  logic data_bit;

  // -------------------------------------------------------------------------
  // Blocks
  // -------------------------------------------------------------------------
  channel     u_channel     (.tick, .time_s, .v_rx);
  ctle        u_ctle        (.tick, .boost, .v_in(v_rx), .v_out(v_ctle));
  lim_buf     u_lim_buf     (.tick, .v_in(v_ctle), .v_out(v_lim));
  sig_det     u_sig_det     (.tick, .v_in(v_ctle), .sd);
  detector    u_detector    (.tick, .time_s, .v_data(v_lim), .pd_en, .edge_count, .edge_time, .period,
                             .data_bit, .bit_count, .i_pd, .transition_count, .phase_error_ui);
  pump        u_pump        (.tick, .pd_en, .acq_up, .acq_dn, .i_pump, .g_hold, .v_hold);
  loop_filter u_loop_filter (.tick, .i_pd, .i_pump, .g_hold, .v_hold, .v_ctrl);
  vco         u_vco         (.tick, .time_s, .band, .v_ctrl, .edge_count, .edge_time, .period);
  deser       u_deser       (.tick, .data_bit, .bit_count, .rx_clk, .div_clk, .rx_data);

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
  // Trace and CTLE dump
  // -------------------------------------------------------------------------
  string trace_file, dump_file, error_text;
  int    trace_fd, dump_fd, trace_count, transitions_seen;
  real   error_sum;
  int    error_total;

  initial begin
    trace_fd = 0;
    dump_fd = 0;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "lane_model: cannot write %s", trace_file);
    end
    if ($value$plusargs("ctle_dump=%s", dump_file)) begin
      dump_fd = $fopen(dump_file, "w");
      if (dump_fd == 0) $fatal(1, "lane_model: cannot write %s", dump_file);
    end
    trace_count = 0;
    transitions_seen = 0;
    error_sum = 0.0;
    error_total = 0;
  end

  always @(posedge tick or negedge tick) begin
    if (dump_fd != 0) $fwrite(dump_fd, "%.6e %.6e\n", time_s, v_ctle);
    if (trace_fd != 0) begin
      if (transition_count != transitions_seen) begin
        transitions_seen = transition_count;
        error_sum += phase_error_ui;
        error_total++;
      end
      trace_count++;
      if (trace_count == TRACE_STEPS) begin
        error_text = "nan";
        if (error_total > 0) error_text = $sformatf("%.5f", error_sum / error_total);
        $fwrite(trace_fd, "%.3f %0d %.6f %0d %0d %s %0d %0d %0d\n", time_s * 1e9, band_code(band), v_ctrl,
                band_code(boost), pd_en === 1'b1, error_text, sd, state_number(seq_state),
                seq_counting === 1'b1);
        trace_count = 0;
        error_sum = 0.0;
        error_total = 0;
      end
    end
  end

  function automatic int band_code(logic [2:0] code);
    return $isunknown(code) ? -1 : int'(code);
  endfunction

  function automatic int state_number(logic [3:0] code);
    return $isunknown(code) ? -1 : int'(code);
  endfunction

  final begin
    if (trace_fd != 0) $fclose(trace_fd);
    if (dump_fd != 0) $fclose(dump_fd);
  end

endmodule
