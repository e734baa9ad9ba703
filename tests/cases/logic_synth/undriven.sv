// ---------------------------------------------------------------------------
// undriven.sv : synthesis check input with a net nothing drives
// ---------------------------------------------------------------------------
module undriven (
    input  logic       clk,
    input  logic [3:0] d,
    output logic [3:0] q
);

    logic [3:0] missing;

    always_ff @(posedge clk)
        q <= d ^ missing;

endmodule
