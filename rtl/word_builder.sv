// ---------------------------------------------------------------------------
// word_builder.sv : two rx words joined at rx_clk/2
// ---------------------------------------------------------------------------
module word_builder (
    input  logic         rx_clk,
    input  logic         rx_rst_n,
    input  logic [63:0]  rx_data,
    input  logic         locked,
    output logic [127:0] word,
    output logic         word_clk,
    output logic         word_valid
);

    logic [63:0] older;
    logic        locked_sync;

    sync_bit locked_synchroniser (
        .clk   (rx_clk),
        .rst_n (rx_rst_n),
        .d     (locked),
        .q     (locked_sync)
    );

    // word and word_valid move while word_clk is falling, so they are
    // half a word_clk period settled at its rising edge
    always_ff @(posedge rx_clk or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            word_clk   <= 1'b0;
            older      <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word_clk <= ~word_clk;
            if (word_clk) begin
                word       <= {rx_data, older};
                word_valid <= locked_sync;
            end else begin
                older <= rx_data;
            end
        end
    end

endmodule
