// ---------------------------------------------------------------------------
// lane_seq.sv : bring-up sequencer, acquisition, boost search, lock
// ---------------------------------------------------------------------------
module lane_seq (
    input  logic        clk,
    input  logic        rst_n,

    // settings
    input  logic        hold,
    input  logic        boost_fixed,
    input  logic        restart,
    input  logic [2:0]  start_band,
    input  logic [2:0]  fixed_boost,
    input  logic [5:0]  transitions_min,
    input  logic [15:0] trim_timeout,
    input  logic [15:0] lock_timeout,
    input  logic [7:0]  trim_gain,

    // frequency count
    output logic        count_start,
    output logic [9:0]  count_window,
    input  logic        count_done,
    input  logic [11:0] count,

    // rx word monitor
    output logic        monitor_request,
    input  logic        monitor_answer,
    input  logic [13:0] monitor_errors,
    input  logic [13:0] monitor_transitions,
    input  logic        sd,

    // lane controls
    output logic [2:0]  band,
    output logic [2:0]  boost,
    output logic        pd_en,
    output logic        acq_up,
    output logic        acq_dn,

    // status
    output logic        locked,
    output logic        lol,
    output logic        fail,
    output logic [1:0]  fail_cause,
    output logic [3:0]  state_code,
    output logic [7:0]  boost_map,
    output logic        boost_none,
    output logic [11:0] last_count,
    output logic [13:0] last_errors,
    output logic [13:0] last_transitions,
    output logic [15:0] lock_time,
    output logic [15:0] lol_count
);

    // =======================================================================
    // Timing constants (ref_clk cycles)
    // =======================================================================
    localparam logic [15:0] STARTUP_WAIT  = 16'd32;
    localparam logic [15:0] HOLD_SETTLE   = 16'd128;
    localparam logic [15:0] BAND_SETTLE   = 16'd8;
    localparam logic [15:0] TRIM_SETTLE   = 16'd8;
    localparam logic [15:0] PULLIN_WAIT   = 16'd128;
    localparam logic [15:0] BOOST_SETTLE  = 16'd32;
    localparam logic [15:0] ANSWER_WAIT   = 16'd512;
    localparam logic [9:0]  BAND_WINDOW   = 10'd128;
    localparam logic [9:0]  LOCK_WINDOW   = 10'd256;
    localparam logic [11:0] QUAL_TOL      = 12'd1;
    localparam logic [11:0] HOLD_TOL      = 12'd2;
    localparam logic [15:0] PULSE_MAX     = 16'd1023;

    localparam logic [1:0] CAUSE_TRIM = 2'd1;
    localparam logic [1:0] CAUSE_LOCK = 2'd2;

    typedef enum logic [3:0] {
        ST_START      = 4'd0,
        ST_IDLE       = 4'd1,
        ST_BAND       = 4'd2,
        ST_BAND_PICK  = 4'd3,
        ST_TRIM       = 4'd4,
        ST_TRIM_PULSE = 4'd5,
        ST_PULLIN     = 4'd6,
        ST_BOOST      = 4'd7,
        ST_BOOST_PICK = 4'd8,
        ST_QUAL       = 4'd9,
        ST_LOCKED     = 4'd10,
        ST_FAIL       = 4'd11,
        ST_WAIT_SD    = 4'd12
    } state_t;

    state_t state;
    assign state_code = state;

    // =======================================================================
    // Helpers
    // =======================================================================
    function automatic logic [11:0] distance(input logic [11:0] value, input logic [11:0] target);
        return value > target ? value - target : target - value;
    endfunction

    // Middle of the longest run of error-free codes, rounded up. A tie
    // between runs goes to the higher one.
    function automatic logic [3:0] run_middle(input logic [7:0] map);
        logic [3:0] best_start, best_length, start, length;
        best_start  = '0;
        best_length = '0;
        start       = '0;
        length      = '0;
        for (int code = 0; code < 8; code++) begin
            if (map[code]) begin
                if (length == '0)
                    start = 4'(code);
                length = length + 1'b1;
                if (length >= best_length) begin
                    best_length = length;
                    best_start  = start;
                end
            end else begin
                length = '0;
            end
        end
        if (best_length == '0)
            return 4'b1000;
        return {1'b0, 3'((5'(best_start) + 5'(best_start) + 5'(best_length)) >> 1)};
    endfunction

    logic [3:0] boost_choice;
    assign boost_choice = run_middle(boost_map);

    // =======================================================================
    // Registers of the sequence
    // =======================================================================
    logic [15:0] timer;
    logic        measuring;
    logic [15:0] trim_elapsed;
    logic [15:0] lock_elapsed;

    // band search
    logic [2:0]  sar_bit;
    logic [2:0]  sar_base;
    logic [11:0] lower_count;
    logic        lower_valid;
    logic [11:0] upper_count;
    logic [2:0]  upper_band;
    logic        upper_valid;

    // trim
    logic [1:0]  trim_level;
    logic [7:0]  gain;
    logic        trim_up;
    logic        trim_up_valid;
    logic [11:0] trim_error;
    logic        pulse_loaded;

    // boost search and lock windows
    logic [2:0]  code;
    logic        awaiting;
    logic        sd_held;
    logic        good_window;

    // =======================================================================
    // Trim arithmetic
    // =======================================================================
    // The error is scaled to units of 1/512 of the target whatever the
    // window, and the pulse is that error times gain/8 cycles.
    logic [9:0]  trim_window;
    logic [12:0] trim_signed;
    logic [11:0] trim_magnitude;
    logic [15:0] error_512;
    logic [20:0] pulse_scaled;
    logic [15:0] pulse_cycles;

    assign trim_window    = 10'd64 << trim_level;
    assign trim_signed    = {1'b0, count} - {3'b000, trim_window};
    assign trim_magnitude = trim_signed[12] ? 12'(-trim_signed) : trim_signed[11:0];
    assign error_512      = 16'(trim_error) << (2'd3 - trim_level);
    assign pulse_scaled   = 21'((24'(error_512) * 24'(gain)) >> 3);

    always_comb begin
        if (pulse_scaled > 21'(PULSE_MAX))
            pulse_cycles = PULSE_MAX;
        else if (pulse_scaled == '0)
            pulse_cycles = 16'd1;
        else
            pulse_cycles = pulse_scaled[15:0];
    end

    // =======================================================================
    // Lock window verdict
    // =======================================================================
    logic        answered;
    logic [13:0] transitions_floor;

    // transitions_min is per word and the monitor window is 128 words
    assign answered          = monitor_answer == monitor_request;
    assign transitions_floor = {1'b0, transitions_min, 7'd0};

    always_comb begin
        good_window = answered && sd_held && monitor_transitions >= transitions_floor
                      && distance(count, 12'(LOCK_WINDOW)) <= (state == ST_LOCKED ? HOLD_TOL : QUAL_TOL);
    end

    // =======================================================================
    // Sequence
    // =======================================================================
    logic [1:0] good_count;

    always_ff @(posedge clk or negedge rst_n) begin : steps
        logic acquire;
        logic fresh;

        if (!rst_n) begin
            state            <= ST_START;
            timer            <= STARTUP_WAIT;
            measuring        <= 1'b0;
            trim_elapsed     <= '0;
            lock_elapsed     <= '0;
            sar_bit          <= '0;
            sar_base         <= '0;
            lower_count      <= '0;
            lower_valid      <= 1'b0;
            upper_count      <= '0;
            upper_band       <= '0;
            upper_valid      <= 1'b0;
            trim_level       <= '0;
            gain             <= '0;
            trim_up          <= 1'b0;
            trim_up_valid    <= 1'b0;
            trim_error       <= '0;
            pulse_loaded     <= 1'b0;
            code             <= '0;
            awaiting         <= 1'b0;
            sd_held          <= 1'b0;
            good_count       <= '0;
            count_start      <= 1'b0;
            count_window     <= BAND_WINDOW;
            monitor_request  <= 1'b0;
            band             <= 3'd4;
            boost            <= 3'd4;
            pd_en            <= 1'b0;
            acq_up           <= 1'b0;
            acq_dn           <= 1'b0;
            locked           <= 1'b0;
            lol              <= 1'b0;
            fail             <= 1'b0;
            fail_cause       <= '0;
            boost_map        <= '0;
            boost_none       <= 1'b0;
            last_count       <= '0;
            last_errors      <= '0;
            last_transitions <= '0;
            lock_time        <= '0;
            lol_count        <= '0;
        end else begin
            acquire = 1'b0;
            fresh   = 1'b0;

            count_start <= 1'b0;

            if (count_done)
                last_count <= count;

            if (timer != '0)
                timer <= timer - 1'b1;

            // time-outs and lock time
            if ((state == ST_TRIM || state == ST_TRIM_PULSE) && trim_elapsed != 16'hffff)
                trim_elapsed <= trim_elapsed + 1'b1;
            if (lock_elapsed != 16'hffff)
                lock_elapsed <= lock_elapsed + 1'b1;
            if ((state >= ST_BAND && state <= ST_PULLIN || state == ST_QUAL || state == ST_WAIT_SD)
                    && lock_time != 16'hffff)
                lock_time <= lock_time + 1'b1;

            case (state)

                // -----------------------------------------------------------
                // Start-up and hold
                // -----------------------------------------------------------
                ST_START, ST_IDLE: begin
                    band   <= start_band;
                    pd_en  <= 1'b0;
                    acq_up <= 1'b0;
                    acq_dn <= 1'b0;
                    if (state == ST_START) begin
                        if (timer == '0)
                            state <= ST_IDLE;
                    end else if (hold) begin
                        // keep the count register live while parked
                        if (!measuring) begin
                            count_start  <= 1'b1;
                            count_window <= BAND_WINDOW;
                            measuring    <= 1'b1;
                        end else if (count_done) begin
                            measuring <= 1'b0;
                        end
                    end else begin
                        acquire = 1'b1;
                        fresh   = 1'b1;
                    end
                end

                // -----------------------------------------------------------
                // Band search, ctrl held at mid-range
                // -----------------------------------------------------------
                ST_BAND: begin
                    acq_up <= 1'b1;
                    acq_dn <= 1'b1;
                    pd_en  <= 1'b0;
                    if (!measuring && timer == '0) begin
                        count_start  <= 1'b1;
                        count_window <= BAND_WINDOW;
                        measuring    <= 1'b1;
                    end else if (measuring && count_done) begin
                        measuring <= 1'b0;
                        timer     <= BAND_SETTLE;
                        if (sar_bit == '0) begin
                            lower_count <= count;
                            lower_valid <= 1'b1;
                            state       <= ST_BAND_PICK;
                        end else begin
                            sar_bit <= sar_bit >> 1;
                            if (count <= 12'(BAND_WINDOW)) begin
                                sar_base    <= band;
                                lower_count <= count;
                                lower_valid <= 1'b1;
                                if (sar_bit == 3'b001)
                                    state <= ST_BAND_PICK;
                                else
                                    band <= band | (sar_bit >> 1);
                            end else begin
                                upper_count <= count;
                                upper_band  <= band;
                                upper_valid <= 1'b1;
                                band        <= sar_base | (sar_bit >> 1);
                                if (sar_bit == 3'b001 && lower_valid)
                                    state <= ST_BAND_PICK;
                            end
                        end
                    end
                end

                ST_BAND_PICK: begin
                    acq_up        <= 1'b0;
                    acq_dn        <= 1'b0;
                    trim_level    <= '0;
                    trim_elapsed  <= '0;
                    trim_up_valid <= 1'b0;
                    gain          <= trim_gain;
                    timer         <= TRIM_SETTLE;
                    state         <= ST_TRIM;
                    if (upper_valid && distance(upper_count, 12'(BAND_WINDOW))
                                       < distance(lower_count, 12'(BAND_WINDOW)))
                        band <= upper_band;
                    else
                        band <= sar_base;
                end

                // -----------------------------------------------------------
                // Trim by acquisition pump pulses
                // -----------------------------------------------------------
                ST_TRIM: begin
                    acq_up <= 1'b0;
                    acq_dn <= 1'b0;
                    if (trim_elapsed >= trim_timeout || lock_elapsed >= lock_timeout) begin
                        state      <= ST_FAIL;
                        fail       <= 1'b1;
                        fail_cause <= trim_elapsed >= trim_timeout ? CAUSE_TRIM : CAUSE_LOCK;
                        measuring  <= 1'b0;
                    end else if (!measuring && timer == '0) begin
                        count_start  <= 1'b1;
                        count_window <= trim_window;
                        measuring    <= 1'b1;
                    end else if (measuring && count_done) begin
                        measuring <= 1'b0;
                        if (trim_magnitude <= 12'd1) begin
                            if (trim_level != 2'd3)
                                trim_level <= trim_level + 1'b1;
                            else if (sd) begin
                                state <= ST_PULLIN;
                                pd_en <= 1'b1;
                                timer <= PULLIN_WAIT;
                            end else begin
                                state <= ST_WAIT_SD;
                            end
                        end else begin
                            trim_error    <= trim_magnitude;
                            trim_up       <= trim_signed[12];
                            trim_up_valid <= 1'b1;
                            if (trim_up_valid && trim_up != trim_signed[12] && gain > 8'd1)
                                gain <= gain >> 1;
                            pulse_loaded <= 1'b0;
                            state        <= ST_TRIM_PULSE;
                        end
                    end
                end

                ST_TRIM_PULSE: begin
                    if (!pulse_loaded) begin
                        pulse_loaded <= 1'b1;
                        timer        <= pulse_cycles;
                        acq_up       <= trim_up;
                        acq_dn       <= !trim_up;
                    end else if (timer == '0) begin
                        acq_up <= 1'b0;
                        acq_dn <= 1'b0;
                        timer  <= TRIM_SETTLE;
                        state  <= ST_TRIM;
                    end
                end

                // -----------------------------------------------------------
                // Trimmed, no signal: detector stays off
                // -----------------------------------------------------------
                // With pd_en high on noise the detector walks ctrl away from
                // the trim, so the frequency is kept by 512-cycle windows and
                // trimmed again when it drifts.
                ST_WAIT_SD: begin
                    pd_en  <= 1'b0;
                    acq_up <= 1'b0;
                    acq_dn <= 1'b0;
                    if (lock_elapsed >= lock_timeout) begin
                        state      <= ST_FAIL;
                        fail       <= 1'b1;
                        fail_cause <= CAUSE_LOCK;
                        measuring  <= 1'b0;
                    end else if (sd) begin
                        state     <= ST_PULLIN;
                        pd_en     <= 1'b1;
                        timer     <= PULLIN_WAIT;
                        measuring <= 1'b0;
                    end else if (!measuring) begin
                        count_start  <= 1'b1;
                        count_window <= trim_window;
                        measuring    <= 1'b1;
                    end else if (count_done) begin
                        measuring <= 1'b0;
                        if (trim_magnitude > 12'd1) begin
                            trim_elapsed  <= '0;
                            trim_up_valid <= 1'b0;
                            gain          <= trim_gain;
                            state         <= ST_TRIM;
                        end
                    end
                end

                // -----------------------------------------------------------
                // Detector on: pull-in, then the boost search
                // -----------------------------------------------------------
                ST_PULLIN: begin
                    pd_en  <= 1'b1;
                    acq_up <= 1'b0;
                    acq_dn <= 1'b0;
                    if (timer == '0) begin
                        if (boost_fixed) begin
                            boost      <= fixed_boost;
                            state      <= ST_QUAL;
                            good_count <= '0;
                        end else begin
                            code      <= '0;
                            boost     <= '0;
                            boost_map <= '0;
                            timer     <= BOOST_SETTLE;
                            state     <= ST_BOOST;
                        end
                    end
                end

                ST_BOOST: begin
                    if (!awaiting && timer == '0) begin
                        monitor_request <= ~monitor_request;
                        awaiting        <= 1'b1;
                        timer           <= ANSWER_WAIT;
                    end else if (awaiting && (answered || timer == '0)) begin
                        awaiting        <= 1'b0;
                        boost_map[code] <= answered && monitor_errors == '0;
                        if (answered) begin
                            last_errors      <= monitor_errors;
                            last_transitions <= monitor_transitions;
                        end
                        if (code == 3'd7) begin
                            state <= ST_BOOST_PICK;
                        end else begin
                            code  <= code + 1'b1;
                            boost <= code + 1'b1;
                            timer <= BOOST_SETTLE;
                        end
                    end
                end

                ST_BOOST_PICK: begin
                    boost_none <= boost_choice[3];
                    boost      <= boost_choice[3] ? fixed_boost : boost_choice[2:0];
                    good_count <= '0;
                    state      <= ST_QUAL;
                end

                // -----------------------------------------------------------
                // Lock qualification and loss of lock
                // -----------------------------------------------------------
                ST_QUAL, ST_LOCKED: begin
                    if (!sd)
                        sd_held <= 1'b0;

                    if (!measuring && answered) begin
                        count_start     <= 1'b1;
                        count_window    <= LOCK_WINDOW;
                        measuring       <= 1'b1;
                        monitor_request <= ~monitor_request;
                        sd_held         <= sd;
                    end else if (measuring && count_done) begin
                        measuring <= 1'b0;
                        if (answered) begin
                            last_errors      <= monitor_errors;
                            last_transitions <= monitor_transitions;
                        end
                        if (state == ST_QUAL && good_window) begin
                            good_count <= good_count + 1'b1;
                            if (good_count == 2'd1) begin
                                state  <= ST_LOCKED;
                                locked <= 1'b1;
                                lol    <= 1'b0;
                            end
                        end else if (state == ST_QUAL) begin
                            good_count <= '0;
                        end
                    end

                    // A qualifying loop that has lost its signal or drifted
                    // off frequency will not come back by itself, so it goes
                    // back to the band search within the same time-out.
                    if (state == ST_QUAL) begin
                        if (lock_elapsed >= lock_timeout) begin
                            state      <= ST_FAIL;
                            fail       <= 1'b1;
                            fail_cause <= CAUSE_LOCK;
                            measuring  <= 1'b0;
                            pd_en      <= 1'b0;
                        end else if (!sd || (measuring && count_done
                                             && distance(count, 12'(LOCK_WINDOW)) > HOLD_TOL)) begin
                            acquire = 1'b1;
                        end
                    end

                    if (state == ST_LOCKED && (!sd || (measuring && count_done && !good_window))) begin
                        locked <= 1'b0;
                        lol    <= 1'b1;
                        if (lol_count != 16'hffff)
                            lol_count <= lol_count + 1'b1;
                        acquire = 1'b1;
                        fresh   = 1'b1;
                    end
                end

                // -----------------------------------------------------------
                // Failed: parked until restart
                // -----------------------------------------------------------
                ST_FAIL: begin
                    pd_en  <= 1'b0;
                    acq_up <= 1'b0;
                    acq_dn <= 1'b0;
                end

                default: state <= ST_FAIL;
            endcase

            // band search from the top, ctrl tied to mid-range
            if (acquire) begin
                state           <= ST_BAND;
                measuring       <= 1'b0;
                count_start     <= 1'b0;
                monitor_request <= 1'b0;
                pd_en           <= 1'b0;
                band            <= 3'd4;
                sar_bit         <= 3'b100;
                sar_base        <= '0;
                lower_valid     <= 1'b0;
                upper_valid     <= 1'b0;
                acq_up          <= 1'b1;
                acq_dn          <= 1'b1;
                timer           <= HOLD_SETTLE;
            end
            if (fresh) begin
                lock_elapsed <= '0;
                lock_time    <= '0;
            end

            // the rx domain restarts from reset, so its handshake does too
            if (!pd_en)
                monitor_request <= 1'b0;

            if (restart) begin
                state     <= ST_START;
                timer     <= STARTUP_WAIT;
                measuring <= 1'b0;
                awaiting  <= 1'b0;
                locked    <= 1'b0;
                lol       <= 1'b0;
                fail      <= 1'b0;
                pd_en     <= 1'b0;
                acq_up    <= 1'b0;
                acq_dn    <= 1'b0;
            end
        end
    end

endmodule
