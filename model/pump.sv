// ---------------------------------------------------------------------------
// pump.sv : acquisition pump, mid-range hold and ctrl leakage
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module pump (
  input  logic tick,
  input  logic pd_en,
  input  logic acq_up,
  input  logic acq_dn,
  output real  i_pump,
  output real  g_hold,
  output real  v_hold
);
  import lane_params::*;

  real pump_a, hold_v, hold_r, leak_a, leak_locked_a;

  initial begin
    pump_a        = value("pump_a");
    hold_v        = value("hold_v");
    hold_r        = positive("hold_r_ohm");
    leak_a        = value("leak_a");
    leak_locked_a = value("leak_locked_a");
    i_pump = 0.0;
    g_hold = 0.0;
    v_hold = hold_v;
  end

  // -------------------------------------------------------------------------
  // i = +-pump_a on acq_up / acq_dn, leakage by pd_en; both high tie ctrl
  // to hold_v through hold_r
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    bit up, dn;
    real leak;
    up = acq_up === 1'b1;
    dn = acq_dn === 1'b1;
    leak = pd_en === 1'b1 ? leak_locked_a : leak_a;
    i_pump <= leak + (up && !dn ? pump_a : 0.0) - (dn && !up ? pump_a : 0.0);
    g_hold <= up && dn ? 1.0 / hold_r : 0.0;
  end

endmodule
