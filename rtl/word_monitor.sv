// ---------------------------------------------------------------------------
// word_monitor.sv : PRBS7 errors and transitions on rx_data
// ---------------------------------------------------------------------------
module word_monitor #(
    parameter int WINDOW_WORDS = 128
) (
    input  logic        rx_clk,
    input  logic        rx_rst_n,
    input  logic [63:0] rx_data,
    input  logic        request,
    output logic        answer,
    output logic [13:0] errors,
    output logic [13:0] transitions
);

    localparam int LAST = WINDOW_WORDS - 1;

    // =======================================================================
    // Bit history and per-bit checks
    // =======================================================================
    // rx_data[0] is the oldest bit. PRBS7 (x^7 + x^6 + 1) gives
    // b[n] = b[n-7] ^ b[n-6], so the checker needs no seed and
    // resynchronises seven bits after any slip. One wrong bit shows as
    // three mismatches.
    logic [6:0]  history;
    logic [70:0] stream;
    logic [63:0] mismatch;
    logic [63:0] toggle;

    assign stream = {rx_data, history};

    always_comb begin
        for (int i = 0; i < 64; i++) begin
            mismatch[i] = stream[i+7] ^ stream[i] ^ stream[i+1];
            toggle[i]   = stream[i+7] ^ stream[i+6];
        end
    end

    // =======================================================================
    // Pipeline: vectors, half counts, totals
    // =======================================================================
    logic [63:0]     mismatch_q;
    logic [63:0]     toggle_q;
    logic [3:0][4:0] mismatch_part;
    logic [3:0][4:0] toggle_part;
    logic [6:0]      mismatch_sum;
    logic [6:0]      toggle_sum;

    function automatic logic [4:0] ones16(input logic [15:0] bits);
        logic [4:0] total;
        total = '0;
        for (int i = 0; i < 16; i++)
            total = total + 5'(bits[i]);
        return total;
    endfunction

    always_ff @(posedge rx_clk or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            history       <= '0;
            mismatch_q    <= '0;
            toggle_q      <= '0;
            mismatch_part <= '0;
            toggle_part   <= '0;
            mismatch_sum  <= '0;
            toggle_sum    <= '0;
        end else begin
            history    <= rx_data[63:57];
            mismatch_q <= mismatch;
            toggle_q   <= toggle;
            for (int k = 0; k < 4; k++) begin
                mismatch_part[k] <= ones16(mismatch_q[16*k +: 16]);
                toggle_part[k]   <= ones16(toggle_q[16*k +: 16]);
            end
            mismatch_sum <= 7'(mismatch_part[0]) + 7'(mismatch_part[1])
                          + 7'(mismatch_part[2]) + 7'(mismatch_part[3]);
            toggle_sum   <= 7'(toggle_part[0]) + 7'(toggle_part[1])
                          + 7'(toggle_part[2]) + 7'(toggle_part[3]);
        end
    end

    // =======================================================================
    // Request handshake and window
    // =======================================================================
    // request and answer are toggles. The results hold still from one
    // answer to the next request, so the ref side reads them as they are.
    // A window of 128 words cannot pass 8192 in either total.
    logic        request_sync;
    logic        request_seen;
    logic        counting;
    logic [7:0]  words;
    logic [1:0]  flush;
    logic [13:0] error_total;
    logic [13:0] toggle_total;

    sync_bit request_synchroniser (
        .clk   (rx_clk),
        .rst_n (rx_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    always_ff @(posedge rx_clk or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            request_seen <= 1'b0;
            counting     <= 1'b0;
            flush        <= '0;
            words        <= '0;
            error_total  <= '0;
            toggle_total <= '0;
            errors       <= '0;
            transitions  <= '0;
            answer       <= 1'b0;
        end else begin
            if (!counting && request_sync != request_seen) begin
                request_seen <= request_sync;
                counting     <= 1'b1;
                flush        <= 2'd3;
                words        <= '0;
                error_total  <= '0;
                toggle_total <= '0;
            end else if (counting) begin
                // skip the three words already in the pipeline
                if (flush != '0) begin
                    flush <= flush - 1'b1;
                end else begin
                    error_total  <= error_total + 14'(mismatch_sum);
                    toggle_total <= toggle_total + 14'(toggle_sum);
                    words        <= words + 1'b1;
                    if (words == 8'(LAST)) begin
                        counting    <= 1'b0;
                        answer      <= ~answer;
                        errors      <= error_total + 14'(mismatch_sum);
                        transitions <= toggle_total + 14'(toggle_sum);
                    end
                end
            end
        end
    end

endmodule
