// ---------------------------------------------------------------------------
// logic_tb.sv : remcdr_ctrl closed around lane_model
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module logic_tb;

    localparam real REF_HALF_PS = 4000.0;

    // =======================================================================
    // Lane and logic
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

    // +force_boost=k holds the CTLE code for eye runs
    int         force_boost;
    logic [2:0] model_boost;

    initial begin
        if (!$value$plusargs("force_boost=%d", force_boost))
            force_boost = -1;
    end

    assign model_boost = force_boost >= 0 ? 3'(force_boost) : boost;

    lane_model model (
        .band         (band),
        .boost        (model_boost),
        .pd_en        (pd_en),
        .acq_up       (acq_up),
        .acq_dn       (acq_dn),
        .seq_state    (dut.state_code),
        .seq_counting (dut.sequencer.measuring),
        .div_clk      (div_clk),
        .rx_clk       (rx_clk),
        .rx_data      (rx_data),
        .sd           (sd)
    );

    // =======================================================================
    // Reference clock and register port
    // =======================================================================
    initial begin
        ref_clk = 1'b0;
        forever #(REF_HALF_PS) ref_clk = ~ref_clk;
    end

    task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    function automatic real now_ns();
        return $realtime / 1000.0;
    endfunction

    // =======================================================================
    // Status events
    // =======================================================================
    logic locked_seen;
    logic lol_seen;
    logic fail_seen;

    initial begin
        locked_seen = 1'b0;
        lol_seen    = 1'b0;
        fail_seen   = 1'b0;
    end

    always @(posedge ref_clk) begin
        if (rst_n && locked !== locked_seen) begin
            if (locked === 1'b1)
                $display("event locked at_ns = %.1f lock_cycles = %0d band = %0d boost = %0d",
                         now_ns(), dut.lock_time, band, boost);
            else
                $display("event unlocked at_ns = %.1f", now_ns());
            locked_seen <= locked;
        end
        if (rst_n && lol !== lol_seen) begin
            if (lol === 1'b1)
                $display("event lol at_ns = %.1f", now_ns());
            lol_seen <= lol;
        end
        if (rst_n && fail !== fail_seen) begin
            if (fail === 1'b1)
                $display("event fail at_ns = %.1f", now_ns());
            fail_seen <= fail;
        end
    end

    // =======================================================================
    // Run
    // =======================================================================
    real         run_us;
    real         hold_us;
    real         after_lock_us;
    int          start_band;
    logic [15:0] value;
    logic [15:0] reading [16];

    initial begin
        rst_n     = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_we    = 1'b0;
        if (!$value$plusargs("run_us=%f", run_us))
            $fatal(1, "logic_tb: +run_us=T is not given");
        if (!$value$plusargs("after_lock_us=%f", after_lock_us))
            after_lock_us = -1.0;
        if (!$value$plusargs("hold_us=%f", hold_us))
            hold_us = -1.0;
        if (!$value$plusargs("start_band=%d", start_band))
            start_band = -1;

        #(100000);
        @(negedge ref_clk);
        rst_n = 1'b1;

        // park in a chosen band, read its count, then release; the
        // register block leaves reset two ref_clk cycles after rst_n
        repeat (4) @(negedge ref_clk);
        if (start_band >= 0) begin
            write_reg(4'h2, 16'(start_band));
            write_reg(4'h0, 16'h0001);
        end
        if (hold_us > 0.0) begin
            #(hold_us * 1e6 - $realtime);
            read_reg(4'h6, value);
            $display("hold_count = %0d", value);
            read_reg(4'h3, value);
            $display("hold_band = %0d", value);
            write_reg(4'h0, 16'h0000);
        end

        fork
            #(run_us * 1e6 - $realtime);
            wait (fail === 1'b1);
            if (after_lock_us > 0.0) begin
                wait (locked === 1'b1);
                #(after_lock_us * 1e6);
            end else begin
                wait (1'b0);
            end
        join_any

        for (int address = 0; address < 16; address++)
            read_reg(4'(address), reading[address]);
        $display("end_ns = %.1f", now_ns());
        $display("final_locked = %0d", locked);
        $display("final_lol = %0d", lol);
        $display("final_fail = %0d", fail);
        $display("final_band = %0d", reading[3][2:0]);
        $display("final_boost = %0d", reading[5][2:0]);
        $display("boost_map = %0d", reading[5][15:8]);
        $display("status = %0d", reading[1]);
        $display("fail_cause = %0d", reading[1][9:8]);
        $display("lock_time_cycles = %0d", reading[13]);
        $display("lol_count = %0d", reading[14]);
        $display("count = %0d", reading[6]);
        $display("errors = %0d", reading[7]);
        $display("transitions = %0d", reading[8]);
        $finish;
    end

endmodule
