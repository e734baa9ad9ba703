// ---------------------------------------------------------------------------
// reset_tb.sv : unknown outputs of remcdr_ctrl after reset
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_tb;

    // =======================================================================
    // Clocks and stimulus
    // =======================================================================
    localparam int REF_HALF = 4000;
    localparam int DIV_HALF = 3846;
    localparam int RX_HALF  = 2000;

    logic         ref_clk = 1'b0;
    logic         div_clk = 1'b0;
    logic         rx_clk  = 1'b0;
    logic         rst_n;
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

    always #(REF_HALF) ref_clk = ~ref_clk;
    always #(DIV_HALF) div_clk = ~div_clk;
    always #(RX_HALF)  rx_clk  = ~rx_clk;

    // rx_data is launched on the falling edge of rx_clk, as from the deserialiser
    logic [31:0] random_state = 32'h1234_5678;
    always @(negedge rx_clk) begin
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        rx_data     <= {random_state, ~random_state};
    end

    remcdr_ctrl dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .div_clk    (div_clk),
        .rx_clk     (rx_clk),
        .rx_data    (rx_data),
        .sd         (sd),
        .band       (band),
        .boost      (boost),
        .pd_en      (pd_en),
        .acq_up     (acq_up),
        .acq_dn     (acq_dn),
        .word       (word),
        .word_clk   (word_clk),
        .word_valid (word_valid),
        .locked     (locked),
        .lol        (lol),
        .fail       (fail),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata)
    );

    // =======================================================================
    // Unknown outputs, each port counted once
    // =======================================================================
    localparam int PORTS = 12;

    logic [PORTS-1:0] unknown;
    logic [15:0]      unknown_registers;
    logic             sampling;
    int               unknown_count;

    initial begin
        unknown           = '0;
        unknown_registers = '0;
        sampling          = 1'b0;
    end

    always @(negedge ref_clk) begin
        if (sampling) begin
            unknown[0]  <= unknown[0]  | $isunknown(band);
            unknown[1]  <= unknown[1]  | $isunknown(boost);
            unknown[2]  <= unknown[2]  | $isunknown(pd_en);
            unknown[3]  <= unknown[3]  | $isunknown(acq_up);
            unknown[4]  <= unknown[4]  | $isunknown(acq_dn);
            unknown[5]  <= unknown[5]  | $isunknown(word);
            unknown[6]  <= unknown[6]  | $isunknown(word_clk);
            unknown[7]  <= unknown[7]  | $isunknown(word_valid);
            unknown[8]  <= unknown[8]  | $isunknown(locked);
            unknown[9]  <= unknown[9]  | $isunknown(lol);
            unknown[10] <= unknown[10] | $isunknown(fail);
            unknown[11] <= unknown[11] | $isunknown(reg_rdata);
            if ($isunknown(reg_rdata))
                unknown_registers[reg_addr] <= 1'b1;
        end
    end

    // =======================================================================
    // Sequence
    // =======================================================================
    task automatic sweep_registers();
        for (int address = 0; address < 16; address++) begin
            @(posedge ref_clk);
            #1 reg_addr = 4'(address);
        end
    endtask

    initial begin
        rst_n     = 1'b0;
        sd        = 1'b0;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_we    = 1'b0;

        // first reset, from power-up
        #(20000);
        sampling = 1'b1;
        sweep_registers();
        rst_n = 1'b1;
        repeat (2500) @(posedge ref_clk);
        sweep_registers();

        // signal present, then a second reset while running
        sd = 1'b1;
        repeat (2500) @(posedge ref_clk);
        sweep_registers();
        #(1234) rst_n = 1'b0;
        sweep_registers();
        #(5000) rst_n = 1'b1;
        repeat (500) @(posedge ref_clk);
        sweep_registers();

        @(negedge ref_clk);
        @(negedge ref_clk);
        // reg_rdata is counted once per address
        unknown_count = $countones(unknown[10:0]) + $countones(unknown_registers);
        $display("unknown_ports = %b", unknown);
        $display("unknown_registers = %b", unknown_registers);
        $display("unknown_outputs = %0d", unknown_count);
        if (unknown_count != 0)
            $fatal(1, "reset_tb: %0d outputs unknown after reset", unknown_count);
        $finish;
    end

endmodule
