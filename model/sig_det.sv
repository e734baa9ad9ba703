// ---------------------------------------------------------------------------
// sig_det.sv : CTLE output amplitude detector with hysteresis
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module sig_det (
  input  logic tick,
  input  real  v_in,
  output logic sd
);
  import lane_params::*;

  localparam int WINDOW_UI = 128;

  real assert_v, deassert_v;
  real high, low;
  int  count, window;

  initial begin
    assert_v   = positive("sd_assert_v");
    deassert_v = positive("sd_deassert_v");
    if (deassert_v > assert_v) $fatal(1, "lane_model: sd_deassert_v is above sd_assert_v");
    window = WINDOW_UI * STEPS_PER_UI;
    count = 0;
    high = 0.0;
    low = 0.0;
    sd = 1'b0;
  end

  // -------------------------------------------------------------------------
  // peak-to-peak of v_in over each window, against the two thresholds
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    if (count == 0) begin
      high = v_in;
      low = v_in;
    end else begin
      if (v_in > high) high = v_in;
      if (v_in < low) low = v_in;
    end
    count++;
    if (count == window) begin
      if (high - low > assert_v) sd <= 1'b1;
      else if (high - low < deassert_v) sd <= 1'b0;
      count = 0;
    end
  end

endmodule
