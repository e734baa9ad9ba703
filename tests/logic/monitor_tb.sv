// ---------------------------------------------------------------------------
// monitor_tb.sv : word_monitor on a known PRBS7 stream
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module monitor_tb;

    logic        rx_clk = 1'b0;
    logic        rx_rst_n;
    logic [63:0] rx_data;
    logic        request;
    logic        answer;
    logic [13:0] errors;
    logic [13:0] transitions;

    always #2000 rx_clk = ~rx_clk;

    word_monitor monitor (.*);

    // =======================================================================
    // PRBS7 words, oldest bit in rx_data[0]
    // =======================================================================
    int         flip;
    bit         reverse;
    logic [6:0] state;
    int         sent;

    initial begin
        if (!$value$plusargs("flip=%d", flip))
            flip = -1;
        reverse = $test$plusargs("reverse");
        state   = 7'h7f;
        sent    = 0;
        rx_data = '0;
    end

    always @(negedge rx_clk) begin
        logic [63:0] word;
        for (int i = 0; i < 64; i++) begin
            word[i] = state[6] ^ state[5];
            state   = {state[5:0], word[i]};
            if (sent == flip)
                word[i] = ~word[i];
            sent++;
        end
        if (reverse)
            for (int i = 0; i < 64; i++)
                rx_data[i] <= word[63 - i];
        else
            rx_data <= word;
    end

    // =======================================================================
    // One window
    // =======================================================================
    initial begin
        rx_rst_n = 1'b0;
        request  = 1'b0;
        #10000 rx_rst_n = 1'b1;
        repeat (10) @(posedge rx_clk);
        request = 1'b1;
        fork
            wait (answer === 1'b1);
            #2000000;
        join_any
        $display("answered = %0d", answer);
        $display("errors = %0d", errors);
        $display("transitions = %0d", transitions);
        $finish;
    end

endmodule
