// ---------------------------------------------------------------------------
// freq_counter.sv : div_clk edges counted over ref_clk windows
// ---------------------------------------------------------------------------
module freq_counter #(
    parameter int WIDTH = 12
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             div_clk,
    input  logic             div_rst_n,
    input  logic             start,
    input  logic [9:0]       window,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    // =======================================================================
    // div domain: free-running Gray counter
    // =======================================================================
    logic [WIDTH-1:0] div_binary;
    logic [WIDTH-1:0] div_gray;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 1'b1;
            div_gray   <= (div_binary + 1'b1) ^ ((div_binary + 1'b1) >> 1);
        end
    end

    // =======================================================================
    // ref domain: Gray sample and window
    // =======================================================================
    // Only one bit of div_gray moves per div_clk edge, so a sample taken
    // mid-transition is the old or the new value. The counter must not wrap
    // within one window: 512 ref cycles at 200 MHz div_clk give 820 edges.
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] ref_binary;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        ref_binary[WIDTH-1] = gray_sync[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            ref_binary[i] = ref_binary[i+1] ^ gray_sync[i];
    end

    logic             running;
    logic [9:0]       remaining;
    logic [WIDTH-1:0] first;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            running   <= 1'b0;
            remaining <= '0;
            first     <= '0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                running   <= 1'b1;
                remaining <= window - 1'b1;
                first     <= ref_binary;
            end else if (running) begin
                if (remaining == '0) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    count   <= ref_binary - first;
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end
    end

endmodule
