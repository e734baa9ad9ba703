// ---------------------------------------------------------------------------
// training_top.sv : lock runs of remcdr_ctrl on lane_model
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module training_top;

    localparam real REF_HALF_PS = 4000.0;

    logic         ref_clk;
    logic         rst_n;
    logic         div_clk;
    logic         rx_clk;
    logic [63:0]  rx_data;
    logic         sd;
    logic [2:0]   band,  logic_band;
    logic [2:0]   boost, logic_boost;
    logic         pd_en, logic_pd_en;
    logic         acq_up, logic_acq_up;
    logic         acq_dn, logic_acq_dn;
    logic [127:0] word;
    logic         word_clk;
    logic         word_valid;
    logic         locked;
    logic         lol;
    logic         fail;
    logic [15:0]  reg_rdata;

    remcdr_ctrl control (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .div_clk    (div_clk),
        .rx_clk     (rx_clk),
        .rx_data    (rx_data),
        .sd         (sd),
        .band       (logic_band),
        .boost      (logic_boost),
        .pd_en      (logic_pd_en),
        .acq_up     (logic_acq_up),
        .acq_dn     (logic_acq_dn),
        .word       (word),
        .word_clk   (word_clk),
        .word_valid (word_valid),
        .locked     (locked),
        .lol        (lol),
        .fail       (fail),
        .reg_addr   (4'h0),
        .reg_wdata  (16'h0000),
        .reg_we     (1'b0),
        .reg_rdata  (reg_rdata)
    );

    lane_model model (
        .band         (band),
        .boost        (boost),
        .pd_en        (pd_en),
        .acq_up       (acq_up),
        .acq_dn       (acq_dn),
        .seq_state    (control.state_code),
        .seq_counting (control.sequencer.measuring),
        .div_clk      (div_clk),
        .rx_clk       (rx_clk),
        .rx_data      (rx_data),
        .sd           (sd)
    );

    // =======================================================================
    // Codes from the logic, or held for an eye run
    // =======================================================================
    int fixed_boost;
    bit held;

    initial begin
        held = $value$plusargs("fixed_boost=%d", fixed_boost);
    end

    assign band   = held ? 3'd0 : logic_band;
    assign boost  = held ? 3'(fixed_boost) : logic_boost;
    assign pd_en  = held ? 1'b0 : logic_pd_en;
    assign acq_up = held ? 1'b0 : logic_acq_up;
    assign acq_dn = held ? 1'b0 : logic_acq_dn;

    // =======================================================================
    // Reference clock
    // =======================================================================
    initial begin
        ref_clk = 1'b0;
        forever #(REF_HALF_PS) ref_clk = ~ref_clk;
    end

    // =======================================================================
    // Run
    // =======================================================================
    real run_us, after_lock_us, reset_ns;

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("run_us=%f", run_us))
            $fatal(1, "training_top: +run_us=T is not given");
        if (!$value$plusargs("after_lock_us=%f", after_lock_us))
            after_lock_us = 0.0;

        #(100000);
        @(negedge ref_clk);
        rst_n = 1'b1;
        reset_ns = $realtime / 1000.0;
        $display("reset_ns = %.1f", reset_ns);

        if (held) begin
            #(run_us * 1e6 - $realtime);
            $display("end_ns = %.1f", $realtime / 1000.0);
            $finish;
        end

        fork
            begin
                @(posedge locked);
                $display("locked_ns = %.1f", $realtime / 1000.0);
                $display("band = %0d", band);
                $display("boost = %0d", boost);
                $display("lock_cycles = %0d", control.lock_time);
                #(after_lock_us * 1e6);
            end
            begin
                #(run_us * 1e6 - $realtime);
                $display("timeout_ns = %.1f", $realtime / 1000.0);
            end
        join_any
        $display("fail = %0d", fail);
        $display("end_ns = %.1f", $realtime / 1000.0);
        $finish;
    end

endmodule
