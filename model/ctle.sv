// ---------------------------------------------------------------------------
// ctle.sv : two pole-zero CTLE stages, each with its tanh
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module ctle (
  input  logic       tick,
  input  logic [2:0] boost,
  input  real        v_in,
  output real        v_out
);
  import lane_params::*;

  real gain[8], fz[8], fp1[8], fp2[8];
  real vlim1, vlim2, dt;
  int  code;

  // first-order sections by the bilinear transform: y = a y' + b0 x + b1 x'
  real zero_a, zero_b0, zero_b1;
  real pole_a, pole_b0, pole_b1;

  // stage states: zero section and pole section of each
  real x1_old, z1_old, p1_old;
  real x2_old, z2_old, p2_old;

  function automatic void set_code(int k);
    real K, wz, wp1, wp2;
    K   = 2.0 / dt;
    wz  = 2.0 * PI * fz[k];
    wp1 = 2.0 * PI * fp1[k];
    wp2 = 2.0 * PI * fp2[k];

    // gain (1 + s/wz) / (1 + s/wp1)
    zero_b0 = gain[k] * (1.0 + K / wz) / (1.0 + K / wp1);
    zero_b1 = gain[k] * (1.0 - K / wz) / (1.0 + K / wp1);
    zero_a  = -(1.0 - K / wp1) / (1.0 + K / wp1);

    // 1 / (1 + s/wp2)
    pole_b0 = 1.0 / (1.0 + K / wp2);
    pole_b1 = pole_b0;
    pole_a  = -(1.0 - K / wp2) / (1.0 + K / wp2);
    code = k;
  endfunction

  initial begin
    string prefix;
    dt = step_s();
    for (int k = 0; k < 8; k++) begin
      prefix = $sformatf("ctle_c%0d_", k);
      gain[k] = positive({prefix, "gain"});
      fz[k]   = positive({prefix, "fz_hz"});
      fp1[k]  = positive({prefix, "fp1_hz"});
      fp2[k]  = positive({prefix, "fp2_hz"});
    end
    vlim1 = positive("ctle1_vlim_v");
    vlim2 = positive("ctle2_vlim_v");
    set_code(0);
    x1_old = 0.0; z1_old = 0.0; p1_old = 0.0;
    x2_old = 0.0; z2_old = 0.0; p2_old = 0.0;
    v_out = 0.0;
  end

  // -------------------------------------------------------------------------
  // v_out = vlim2 tanh(H(s) vlim1 tanh(H(s) v_in / vlim1) / vlim2)
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    real z1, p1, y1, z2, p2;
    int  k;

    k = $isunknown(boost) ? code : int'(boost);
    if (k != code) set_code(k);

    // stage 1
    z1 = zero_a * z1_old + zero_b0 * v_in + zero_b1 * x1_old;
    p1 = pole_a * p1_old + pole_b0 * z1 + pole_b1 * z1_old;
    y1 = vlim1 * $tanh(p1 / vlim1);
    x1_old = v_in; z1_old = z1; p1_old = p1;

    // stage 2
    z2 = zero_a * z2_old + zero_b0 * y1 + zero_b1 * x2_old;
    p2 = pole_a * p2_old + pole_b0 * z2 + pole_b1 * z2_old;
    x2_old = y1; z2_old = z2; p2_old = p2;

    v_out <= vlim2 * $tanh(p2 / vlim2);
  end

endmodule
