// ---------------------------------------------------------------------------
// comb_hold.sv : always_comb that holds its value
// ---------------------------------------------------------------------------
module comb_hold (
    input  logic       enable,
    input  logic [3:0] d,
    output logic [3:0] q
);

    always_comb begin
        if (enable)
            q = d;
    end

endmodule
