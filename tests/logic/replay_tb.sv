// ---------------------------------------------------------------------------
// replay_tb.sv : deserialiser words replayed into remcdr_ctrl
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module replay_tb;

    localparam int  MAX_WORDS    = 1024;
    localparam int  PRBS_WORDS   = 127;        // 64 whole PRBS7 periods
    localparam real REF_HALF_PS  = 4000.0;
    localparam real DIV_HALF_PS  = 4000.0;     // 16 GHz / 128
    localparam real RX_HALF_PS   = 2000.0;     // 16 GHz / 64
    localparam int  LAUNCH_PS    = 100;        // deser change after rx_clk falls

    // =======================================================================
    // Logic under test
    // =======================================================================
    logic         ref_clk;
    logic         rst_n;
    logic         div_clk;
    logic         rx_clk;
    logic [63:0]  rx_data;
    logic         sd;
    logic [2:0]   band;
    logic [2:0]   boost;
    logic         pd_en;
    logic         acq_up;
    logic         acq_dn;
    logic [127:0] word;
    logic         word_clk;
    logic         word_valid;
    logic         locked;
    logic         lol;
    logic         fail;
    logic [3:0]   reg_addr;
    logic [15:0]  reg_wdata;
    logic         reg_we;
    logic [15:0]  reg_rdata;

    remcdr_ctrl dut (.*);

    // =======================================================================
    // Clocks
    // =======================================================================
    initial begin
        ref_clk = 1'b0;
        forever #(REF_HALF_PS) ref_clk = ~ref_clk;
    end

    initial begin
        div_clk = 1'b0;
        #1300;
        forever #(DIV_HALF_PS) div_clk = ~div_clk;
    end

    initial begin
        rx_clk = 1'b0;
        #700;
        forever #(RX_HALF_PS) rx_clk = ~rx_clk;
    end

    // =======================================================================
    // Captured words
    // =======================================================================
    logic [63:0] words [MAX_WORDS];
    string       path;
    int          count;
    int          swap_low;
    int          swap_high;

    initial begin
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "replay_tb: +words=FILE is not given");
        $readmemh(path, words);
        count = 0;
        while (count < MAX_WORDS && ^words[count] !== 1'bx)
            count++;
        if (count < PRBS_WORDS)
            $fatal(1, "replay_tb: %0d words in %s, at least %0d are needed", count, path, PRBS_WORDS);

        // two rx_data bits exchanged in every word
        if ($value$plusargs("swap_low=%d", swap_low) && $value$plusargs("swap_high=%d", swap_high)) begin
            for (int i = 0; i < count; i++) begin
                logic bit_low;
                bit_low                = words[i][swap_low];
                words[i][swap_low]     = words[i][swap_high];
                words[i][swap_high]    = bit_low;
            end
            $display("swapped = %0d", 1);
        end else begin
            $display("swapped = %0d", 0);
        end
        $display("words = %0d", count);
    end

    // =======================================================================
    // Replay on the falling edge of rx_clk
    // =======================================================================
    // The replay starts with the first monitor request, so that the first
    // window counts the words in capture order. Past the end it repeats
    // the last 127 words, which continue the PRBS7 with no seam.
    logic started;
    int   position;

    initial begin
        started  = 1'b0;
        position = 0;
        rx_data  = '0;
        wait (dut.monitor_request === 1'b1);
        started = 1'b1;
    end

    always @(negedge rx_clk) begin
        if (started) begin
            int index;
            index = position < count ? position : count - PRBS_WORDS + (position - count) % PRBS_WORDS;
            rx_data <= #(LAUNCH_PS) words[index];
            position++;
        end
    end

    // =======================================================================
    // Monitor windows
    // =======================================================================
    int windows;
    int error_sum;
    int first_errors;
    int first_replayed;
    int transitions_low;
    int transitions_high;

    initial begin
        windows          = 0;
        error_sum        = 0;
        first_errors     = -1;
        first_replayed   = -1;
        transitions_low  = 1 << 30;
        transitions_high = 0;
    end

    always @(dut.monitor_answer) begin
        if (rst_n === 1'b1 && started) begin
            #1;
            $display("window %0d errors %0d transitions %0d replayed %0d",
                     windows, dut.monitor_errors, dut.monitor_transitions, position);
            if (windows == 0) begin
                first_errors   = dut.monitor_errors;
                first_replayed = position;
            end
            error_sum = error_sum + dut.monitor_errors;
            if (dut.monitor_transitions < transitions_low)
                transitions_low = dut.monitor_transitions;
            if (dut.monitor_transitions > transitions_high)
                transitions_high = dut.monitor_transitions;
            windows++;
        end
    end

    // =======================================================================
    // Run
    // =======================================================================
    task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    real         limit_us;
    logic [15:0] status;
    logic [15:0] boost_reg;
    logic [15:0] errors_reg;
    logic [15:0] transitions_reg;

    initial begin
        rst_n     = 1'b0;
        sd        = 1'b1;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_we    = 1'b0;
        if (!$value$plusargs("limit_us=%f", limit_us))
            limit_us = 60.0;

        #(100000);
        @(negedge ref_clk);
        rst_n = 1'b1;

        fork
            wait (locked === 1'b1);
            #(limit_us * 1e6);
        join_any

        read_reg(4'h1, status);
        read_reg(4'h5, boost_reg);
        read_reg(4'h7, errors_reg);
        read_reg(4'h8, transitions_reg);
        $display("end_ns = %.1f", $realtime / 1000.0);
        $display("locked = %0d", status[0]);
        $display("fail = %0d", status[2]);
        $display("windows = %0d", windows);
        $display("errors = %0d", error_sum);
        $display("first_errors = %0d", first_errors);
        $display("first_replayed = %0d", first_replayed);
        $display("transitions_low = %0d", windows > 0 ? transitions_low : -1);
        $display("transitions_high = %0d", windows > 0 ? transitions_high : -1);
        $display("boost_map = %0d", boost_reg[15:8]);
        $display("boost = %0d", boost_reg[2:0]);
        $display("last_errors = %0d", errors_reg);
        $display("last_transitions = %0d", transitions_reg);
        $finish;
    end

endmodule
