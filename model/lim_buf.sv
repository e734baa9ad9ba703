// ---------------------------------------------------------------------------
// lim_buf.sv : limiting buffer, tanh with an output pole
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lim_buf (
  input  logic tick,
  input  real  v_in,
  output real  v_out
);
  import lane_params::*;

  real gain, vlim, a, b;
  real limited_old, out_old;

  initial begin
    real K, wp;
    gain = positive("lim_gain");
    vlim = positive("lim_vlim_v");
    K  = 2.0 / step_s();
    wp = 2.0 * PI * positive("lim_fp_hz");
    b = 1.0 / (1.0 + K / wp);
    a = -(1.0 - K / wp) / (1.0 + K / wp);
    limited_old = 0.0;
    out_old = 0.0;
    v_out = 0.0;
  end

  // -------------------------------------------------------------------------
  // v_out = vlim tanh(gain v_in / vlim) / (1 + s/wp)
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    real limited, out;
    limited = vlim * $tanh(gain * v_in / vlim);
    out = a * out_old + b * (limited + limited_old);
    limited_old = limited;
    out_old = out;
    v_out <= out;
  end

endmodule
