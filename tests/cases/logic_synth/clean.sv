// ---------------------------------------------------------------------------
// clean.sv : synthesis check input that must pass
// ---------------------------------------------------------------------------
module clean (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] d,
    output logic [3:0] q
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= '0;
        else
            q <= d;

endmodule
