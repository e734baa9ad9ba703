// ---------------------------------------------------------------------------
// reg_block.sv : control and status registers
// ---------------------------------------------------------------------------
module reg_block (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // settings
    output logic        hold,
    output logic        boost_fixed,
    output logic        restart,
    output logic [2:0]  start_band,
    output logic [2:0]  fixed_boost,
    output logic [5:0]  transitions_min,
    output logic [15:0] trim_timeout,
    output logic [15:0] lock_timeout,
    output logic [7:0]  trim_gain,

    // status
    input  logic        locked,
    input  logic        lol,
    input  logic        fail,
    input  logic        sd,
    input  logic [1:0]  fail_cause,
    input  logic [3:0]  state_code,
    input  logic        boost_none,
    input  logic [2:0]  band,
    input  logic [2:0]  boost,
    input  logic [7:0]  boost_map,
    input  logic [11:0] last_count,
    input  logic [13:0] last_errors,
    input  logic [13:0] last_transitions,
    input  logic [15:0] lock_time,
    input  logic [15:0] lol_count
);

    // =======================================================================
    // Address map
    // =======================================================================
    localparam logic [3:0] A_CONTROL      = 4'h0;
    localparam logic [3:0] A_STATUS       = 4'h1;
    localparam logic [3:0] A_START_BAND   = 4'h2;
    localparam logic [3:0] A_BAND         = 4'h3;
    localparam logic [3:0] A_FIXED_BOOST  = 4'h4;
    localparam logic [3:0] A_BOOST        = 4'h5;
    localparam logic [3:0] A_COUNT        = 4'h6;
    localparam logic [3:0] A_ERRORS       = 4'h7;
    localparam logic [3:0] A_TRANSITIONS  = 4'h8;
    localparam logic [3:0] A_TRANS_MIN    = 4'h9;
    localparam logic [3:0] A_TRIM_TIMEOUT = 4'hA;
    localparam logic [3:0] A_LOCK_TIMEOUT = 4'hB;
    localparam logic [3:0] A_TRIM_GAIN    = 4'hC;
    localparam logic [3:0] A_LOCK_TIME    = 4'hD;
    localparam logic [3:0] A_LOL_COUNT    = 4'hE;

    // =======================================================================
    // Reset values
    // =======================================================================
    localparam logic [2:0]  START_BAND_RESET   = 3'd4;
    localparam logic [2:0]  FIXED_BOOST_RESET  = 3'd4;
    localparam logic [5:0]  TRANS_MIN_RESET    = 6'd28;
    localparam logic [15:0] TRIM_TIMEOUT_RESET = 16'd2500;
    localparam logic [15:0] LOCK_TIMEOUT_RESET = 16'd8000;
    localparam logic [7:0]  TRIM_GAIN_RESET    = 8'd32;

    // =======================================================================
    // Writes
    // =======================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold            <= 1'b0;
            boost_fixed     <= 1'b0;
            restart         <= 1'b0;
            start_band      <= START_BAND_RESET;
            fixed_boost     <= FIXED_BOOST_RESET;
            transitions_min <= TRANS_MIN_RESET;
            trim_timeout    <= TRIM_TIMEOUT_RESET;
            lock_timeout    <= LOCK_TIMEOUT_RESET;
            trim_gain       <= TRIM_GAIN_RESET;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    A_CONTROL: begin
                        hold        <= reg_wdata[0];
                        boost_fixed <= reg_wdata[1];
                        restart     <= reg_wdata[2];
                    end
                    A_START_BAND:   start_band      <= reg_wdata[2:0];
                    A_FIXED_BOOST:  fixed_boost     <= reg_wdata[2:0];
                    A_TRANS_MIN:    transitions_min <= reg_wdata[5:0];
                    A_TRIM_TIMEOUT: trim_timeout    <= reg_wdata;
                    A_LOCK_TIMEOUT: lock_timeout    <= reg_wdata;
                    A_TRIM_GAIN:    trim_gain       <= reg_wdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    // =======================================================================
    // Reads
    // =======================================================================
    always_comb begin
        case (reg_addr)
            A_CONTROL:      reg_rdata = {13'd0, 1'b0, boost_fixed, hold};
            A_STATUS:       reg_rdata = {5'd0, boost_none, fail_cause, state_code, sd, fail, lol, locked};
            A_START_BAND:   reg_rdata = {13'd0, start_band};
            A_BAND:         reg_rdata = {13'd0, band};
            A_FIXED_BOOST:  reg_rdata = {13'd0, fixed_boost};
            A_BOOST:        reg_rdata = {boost_map, 5'd0, boost};
            A_COUNT:        reg_rdata = {4'd0, last_count};
            A_ERRORS:       reg_rdata = {2'd0, last_errors};
            A_TRANSITIONS:  reg_rdata = {2'd0, last_transitions};
            A_TRANS_MIN:    reg_rdata = {10'd0, transitions_min};
            A_TRIM_TIMEOUT: reg_rdata = trim_timeout;
            A_LOCK_TIMEOUT: reg_rdata = lock_timeout;
            A_TRIM_GAIN:    reg_rdata = {8'd0, trim_gain};
            A_LOCK_TIME:    reg_rdata = lock_time;
            A_LOL_COUNT:    reg_rdata = lol_count;
            default:        reg_rdata = '0;
        endcase
    end

endmodule
