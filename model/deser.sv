// ---------------------------------------------------------------------------
// deser.sv : dividers and 1:64 deserialiser of the retimed bits
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module deser (
  input  logic        tick,
  input  logic        data_bit,
  input  int          bit_count,
  output logic        rx_clk,
  output logic        div_clk,
  output logic [63:0] rx_data
);

  int          bits_seen;
  logic [6:0]  cycle;
  logic [63:0] word, ready;

  initial begin
    bits_seen = 0;
    cycle = '0;
    word = '0;
    ready = '0;
    rx_clk = 1'b1;
    div_clk = 1'b1;
    rx_data = '0;
  end

  // -------------------------------------------------------------------------
  // One retimed bit a VCO cycle: bit n of a word goes to rx_data[n], which
  // is branch n % 8, slot n / 8. rx_clk = VCO/64, div_clk = VCO/128.
  // -------------------------------------------------------------------------
  always @(posedge tick or negedge tick) begin
    if (bit_count != bits_seen) begin
      bits_seen = bit_count;
      word[cycle[5:0]] = data_bit;
      if (cycle[5:0] == 6'd63) ready = word;
      cycle = cycle + 7'd1;

      // word complete at the rising edge, launched at the falling edge
      rx_clk  <= ~cycle[5];
      div_clk <= ~cycle[6];
      if (cycle[5:0] == 6'd32) rx_data <= ready;
    end
  end

endmodule
