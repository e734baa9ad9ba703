// ---------------------------------------------------------------------------
// loop_filter.sv : series R-C with shunt C2 on ctrl, clamped
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module loop_filter (
  input  logic tick,
  input  real  i_pd,
  input  real  i_pump,
  input  real  g_hold,
  input  real  v_hold,
  output real  v_ctrl
);
  import lane_params::*;

  real r, c, c2, v_min, v_max, dt;
  real v, v_c;

  initial begin
    string start;
    dt    = step_s();
    r     = positive("filter_r_ohm");
    c     = positive("filter_c_f");
    c2    = value("filter_c2_f");
    v_min = value("ctrl_min_v");
    v_max = value("ctrl_max_v");
    if (c2 < 0.0) $fatal(1, "lane_model: filter_c2_f is negative");
    if (!(v_max > v_min)) $fatal(1, "lane_model: ctrl_max_v is not above ctrl_min_v");

    start = "low";
    void'($value$plusargs("ctrl_start=%s", start));
    if (start == "low") v = v_min;
    else if (start == "mid") v = 0.5 * (v_min + v_max);
    else if (start == "high") v = v_max;
    else $fatal(1, "lane_model: +ctrl_start must be low, mid or high, got %s", start);
    v_c = v;
    v_ctrl = v;
  end

  // -------------------------------------------------------------------------
  // C2 dv/dt = i + g (v_hold - v) - (v - v_c) / R,   C dv_c/dt = (v - v_c) / R
  // solved by backward Euler, so a stiff hold or a zero C2 stays stable
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    real alpha, beta, i_in;
    alpha = (c / dt) / (c / dt + 1.0 / r);
    beta  = (1.0 / r) / (c / dt + 1.0 / r);
    i_in  = i_pd + i_pump;
    v = (c2 / dt * v + i_in + g_hold * v_hold + alpha * v_c / r)
        / (c2 / dt + g_hold + (1.0 - beta) / r);
    if (v < v_min) v = v_min;
    if (v > v_max) v = v_max;
    v_c = alpha * v_c + beta * v;
    v_ctrl <= v;
  end

endmodule
