// ---------------------------------------------------------------------------
// latch.sv : synthesis check input with an inferred latch
// ---------------------------------------------------------------------------
module latch (
    input  logic       enable,
    input  logic [3:0] d,
    output logic [3:0] q
);

    always_latch begin
        if (enable)
            q = d;
    end

endmodule
