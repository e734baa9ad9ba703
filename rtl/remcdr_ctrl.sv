// ---------------------------------------------------------------------------
// remcdr_ctrl.sv : lane control logic, top level
// ---------------------------------------------------------------------------
module remcdr_ctrl (
    input  logic         ref_clk,
    input  logic         rst_n,
    input  logic         div_clk,
    input  logic         rx_clk,
    input  logic [63:0]  rx_data,
    input  logic         sd,

    output logic [2:0]   band,
    output logic [2:0]   boost,
    output logic         pd_en,
    output logic         acq_up,
    output logic         acq_dn,

    output logic [127:0] word,
    output logic         word_clk,
    output logic         word_valid,

    output logic         locked,
    output logic         lol,
    output logic         fail,

    input  logic [3:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_we,
    output logic [15:0]  reg_rdata
);

    // =======================================================================
    // Resets
    // =======================================================================
    logic ref_rst_n;
    logic div_rst_n;
    logic rx_rst_n;
    logic rx_arst_n;

    // rx_clk runs up to 390 MHz in the top band, so the rx domain stays in
    // reset until the detector is on and the VCO is near 16 GHz
    assign rx_arst_n = rst_n & pd_en;

    reset_sync ref_reset (.clk(ref_clk), .arst_n(rst_n),     .rst_n(ref_rst_n));
    reset_sync div_reset (.clk(div_clk), .arst_n(rst_n),     .rst_n(div_rst_n));
    reset_sync rx_reset  (.clk(rx_clk),  .arst_n(rx_arst_n), .rst_n(rx_rst_n));

    // =======================================================================
    // Crossings into ref
    // =======================================================================
    logic sd_sync;
    logic monitor_answer;
    logic monitor_answer_sync;

    sync_bit sd_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (sd),
        .q     (sd_sync)
    );

    sync_bit answer_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (monitor_answer),
        .q     (monitor_answer_sync)
    );

    // =======================================================================
    // Frequency count
    // =======================================================================
    logic        count_start;
    logic [9:0]  count_window;
    logic        count_done;
    logic [11:0] count;

    freq_counter counter (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .start     (count_start),
        .window    (count_window),
        .done      (count_done),
        .count     (count)
    );

    // =======================================================================
    // rx words
    // =======================================================================
    logic        monitor_request;
    logic [13:0] monitor_errors;
    logic [13:0] monitor_transitions;

    word_monitor monitor (
        .rx_clk      (rx_clk),
        .rx_rst_n    (rx_rst_n),
        .rx_data     (rx_data),
        .request     (monitor_request),
        .answer      (monitor_answer),
        .errors      (monitor_errors),
        .transitions (monitor_transitions)
    );

    word_builder builder (
        .rx_clk     (rx_clk),
        .rx_rst_n   (rx_rst_n),
        .rx_data    (rx_data),
        .locked     (locked),
        .word       (word),
        .word_clk   (word_clk),
        .word_valid (word_valid)
    );

    // =======================================================================
    // Sequencer and registers
    // =======================================================================
    logic        hold;
    logic        boost_fixed;
    logic        restart;
    logic [2:0]  start_band;
    logic [2:0]  fixed_boost;
    logic [5:0]  transitions_min;
    logic [15:0] trim_timeout;
    logic [15:0] lock_timeout;
    logic [7:0]  trim_gain;
    logic [1:0]  fail_cause;
    logic [3:0]  state_code;
    logic [7:0]  boost_map;
    logic        boost_none;
    logic [11:0] last_count;
    logic [13:0] last_errors;
    logic [13:0] last_transitions;
    logic [15:0] lock_time;
    logic [15:0] lol_count;

    lane_seq sequencer (
        .clk                 (ref_clk),
        .rst_n               (ref_rst_n),
        .hold                (hold),
        .boost_fixed         (boost_fixed),
        .restart             (restart),
        .start_band          (start_band),
        .fixed_boost         (fixed_boost),
        .transitions_min     (transitions_min),
        .trim_timeout        (trim_timeout),
        .lock_timeout        (lock_timeout),
        .trim_gain           (trim_gain),
        .count_start         (count_start),
        .count_window        (count_window),
        .count_done          (count_done),
        .count               (count),
        .monitor_request     (monitor_request),
        .monitor_answer      (monitor_answer_sync),
        .monitor_errors      (monitor_errors),
        .monitor_transitions (monitor_transitions),
        .sd                  (sd_sync),
        .band                (band),
        .boost               (boost),
        .pd_en               (pd_en),
        .acq_up              (acq_up),
        .acq_dn              (acq_dn),
        .locked              (locked),
        .lol                 (lol),
        .fail                (fail),
        .fail_cause          (fail_cause),
        .state_code          (state_code),
        .boost_map           (boost_map),
        .boost_none          (boost_none),
        .last_count          (last_count),
        .last_errors         (last_errors),
        .last_transitions    (last_transitions),
        .lock_time           (lock_time),
        .lol_count           (lol_count)
    );

    reg_block registers (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_we           (reg_we),
        .reg_rdata        (reg_rdata),
        .hold             (hold),
        .boost_fixed      (boost_fixed),
        .restart          (restart),
        .start_band       (start_band),
        .fixed_boost      (fixed_boost),
        .transitions_min  (transitions_min),
        .trim_timeout     (trim_timeout),
        .lock_timeout     (lock_timeout),
        .trim_gain        (trim_gain),
        .locked           (locked),
        .lol              (lol),
        .fail             (fail),
        .sd               (sd_sync),
        .fail_cause       (fail_cause),
        .state_code       (state_code),
        .boost_none       (boost_none),
        .band             (band),
        .boost            (boost),
        .boost_map        (boost_map),
        .last_count       (last_count),
        .last_errors      (last_errors),
        .last_transitions (last_transitions),
        .lock_time        (lock_time),
        .lol_count        (lol_count)
    );

endmodule
