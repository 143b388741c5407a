// Logic top of the clock generator: registers, calibration, lock and the feedback-clock path.
`default_nettype none
module goasc_ctrl #(
    parameter int         BIAS_CYCLES     = 100,    // ref_clk, 2 us
    parameter int         PRESET_CYCLES   = 25,     // ref_clk
    parameter int         SEARCH_WINDOW   = 256,    // ref_clk cycles a band trial
    parameter int         TABLE_WINDOW    = 128,    // ref_clk cycles a code in the table sweep
    parameter int         LOCK_WINDOW     = 128,    // ref_clk cycles a lock count
    parameter int         LOCK_CONFIRM    = 4,      // windows in a row
    parameter int         SHORT_WINDOW    = 32,     // ref_clk cycles a lock count in a relock from the table
    parameter int         SHORT_CONFIRM   = 3,
    parameter int         ACQUIRE_WINDOWS = 32,
    parameter int         ACCEPT_CYCLES   = 1300,   // ref_clk, end-code acceptance
    parameter int         STEP_CYCLES     = 100,    // ref_clk, settling after a drift step
    parameter int         TRIM_WAIT       = 16,     // ref_clk cycles a trim code
    parameter logic [4:0] M_SEARCH        = 5'd16
) (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic        bias_en,
    output logic        preset_en,
    output logic        cp_en,
    output logic        ring_en,
    output logic        clk_en,
    output logic [5:0]  band,
    output logic [3:0]  trim,
    output logic [4:0]  m,
    input  logic        vctrl_low,
    input  logic        vctrl_high,
    input  logic        duty_high,
    output logic        locked
);

    localparam int COUNT_WIDTH = 12;

    // The search target is the commanded ratio times SEARCH_WINDOW / M_SEARCH,
    // which must be a power of two so that the product is a shift.
    localparam int SEARCH_SCALE = SEARCH_WINDOW / int'(M_SEARCH);
    localparam int TARGET_SHIFT = 24 - $clog2(SEARCH_SCALE);

    // RESETS
    logic ref_rst_n, fb_rst_n;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    reset_sync fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // REGISTERS
    logic [28:0] ratio;
    logic        enable, spread_en, integer_mode, table_mode;
    logic        ratio_write, ctrl_write, band_write, trim_write, status_read;
    logic        busy, cal_failed, search_running, drift_step, end_flag, ref_lost_status;
    logic        locked_ref;

    goasc_regs registers (
        .ref_clk        (ref_clk),
        .rst_n          (ref_rst_n),
        .test_mode      (test_mode),
        .reg_we         (reg_we),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .locked         (locked_ref),
        .busy           (busy),
        .cal_failed     (cal_failed),
        .search_running (search_running),
        .drift_step     (drift_step),
        .end_flag       (end_flag),
        .ref_lost       (ref_lost_status),
        .band           (band),
        .trim           (trim),
        .ratio          (ratio),
        .enable         (enable),
        .spread_en      (spread_en),
        .integer_mode   (integer_mode),
        .table_mode     (table_mode),
        .ratio_write    (ratio_write),
        .ctrl_write     (ctrl_write),
        .band_write     (band_write),
        .trim_write     (trim_write),
        .status_read    (status_read)
    );

    // SEQUENCER
    logic search_done, search_end_miss, search_no_clock, search_overflow;
    logic search_enable, search_start, search_lookup, band_up, band_down;
    logic table_valid, target_far;
    logic in_lock, lock_lost, window_done, lock_enable, lock_fast;
    logic trim_done, trim_enable, trim_start;
    logic ratio_pending, ramp_busy_sync, send, send_ramp;
    logic ref_lost_fb, ref_lost_sync, ref_lost_ack;
    logic clk_en_ref, cp_en_ref, search_mode, spread_active;

    goasc_sequencer #(
        .BIAS_CYCLES     (BIAS_CYCLES),
        .PRESET_CYCLES   (PRESET_CYCLES),
        .ACQUIRE_WINDOWS (ACQUIRE_WINDOWS),
        .ACCEPT_CYCLES   (ACCEPT_CYCLES),
        .STEP_CYCLES     (STEP_CYCLES)
    ) sequencer (
        .ref_clk         (ref_clk),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .integer_mode    (integer_mode),
        .table_mode      (table_mode),
        .ratio_write     (ratio_write),
        .ctrl_write      (ctrl_write),
        .status_read     (status_read),
        .busy            (busy),
        .cal_failed      (cal_failed),
        .search_running  (search_running),
        .drift_step      (drift_step),
        .end_flag        (end_flag),
        .ref_lost_status (ref_lost_status),
        .vctrl_low       (vctrl_low),
        .vctrl_high      (vctrl_high),
        .ref_lost_seen   (ref_lost_sync),
        .ref_lost_ack    (ref_lost_ack),
        .band            (band),
        .search_done     (search_done),
        .search_end_miss (search_end_miss),
        .search_no_clock (search_no_clock),
        .search_overflow (search_overflow),
        .table_valid     (table_valid),
        .target_far      (target_far),
        .search_enable   (search_enable),
        .search_start    (search_start),
        .search_lookup   (search_lookup),
        .band_up         (band_up),
        .band_down       (band_down),
        .in_lock         (in_lock),
        .lock_lost       (lock_lost),
        .window_done     (window_done),
        .lock_enable     (lock_enable),
        .lock_fast       (lock_fast),
        .trim_done       (trim_done),
        .trim_enable     (trim_enable),
        .trim_start      (trim_start),
        .ratio_pending   (ratio_pending),
        .ramp_busy       (ramp_busy_sync),
        .send            (send),
        .send_ramp       (send_ramp),
        .bias_en         (bias_en),
        .preset_en       (preset_en),
        .cp_en           (cp_en_ref),
        .ring_en         (ring_en),
        .clk_en          (clk_en_ref),
        .locked          (locked_ref),
        .search_mode     (search_mode),
        .spread_active   (spread_active)
    );

    // BAND SEARCH
    logic                   search_count_start, search_count_short, search_count_abort;
    logic                   search_count_busy, search_count_done, search_count_timeout;
    logic [COUNT_WIDTH-1:0] search_count;
    logic [COUNT_WIDTH+3:0] search_target;      // four fraction bits

    assign search_target = (COUNT_WIDTH + 4)'(ratio >> (TARGET_SHIFT - 4));

    band_search #(
        .WIDTH       (COUNT_WIDTH),
        .TABLE_SHIFT ($clog2(SEARCH_WINDOW / TABLE_WINDOW))
    ) search (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (search_enable),
        .start         (search_start),
        .table_mode    (table_mode),
        .lookup        (search_lookup),
        .target        (search_target),
        .step_up       (band_up),
        .step_down     (band_down),
        .load          (band_write),
        .load_value    (reg_wdata[5:0]),
        .band          (band),
        .done          (search_done),
        .end_miss      (search_end_miss),
        .no_clock      (search_no_clock),
        .overflow      (search_overflow),
        .table_valid   (table_valid),
        .target_far    (target_far),
        .count_start   (search_count_start),
        .count_short   (search_count_short),
        .count_abort   (search_count_abort),
        .count_busy    (search_count_busy),
        .count_done    (search_count_done),
        .count_timeout (search_count_timeout),
        .count         (search_count)
    );

    freq_counter #(
        .WINDOW (SEARCH_WINDOW),
        .SHORT  (TABLE_WINDOW),
        .WIDTH  (COUNT_WIDTH)
    ) search_counter (
        .ref_clk      (ref_clk),
        .ref_rst_n    (ref_rst_n),
        .fb_clk       (fb_clk),
        .fb_rst_n     (fb_rst_n),
        .start        (search_count_start),
        .short_window (search_count_short),
        .abort        (search_count_abort),
        .busy         (search_count_busy),
        .done         (search_count_done),
        .timed_out    (search_count_timeout),
        .count        (search_count)
    );

    // LOCK DETECTOR
    logic                   lock_count_start, lock_count_short, lock_count_abort;
    logic                   lock_count_busy, lock_count_done, lock_count_timeout;
    logic [COUNT_WIDTH-1:0] lock_count;

    lock_detector #(
        .WINDOW        (LOCK_WINDOW),
        .CONFIRM       (LOCK_CONFIRM),
        .SHORT         (SHORT_WINDOW),
        .SHORT_CONFIRM (SHORT_CONFIRM),
        .WIDTH         (COUNT_WIDTH)
    ) lock (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (lock_enable),
        .fast          (lock_fast),
        .in_lock       (in_lock),
        .lost          (lock_lost),
        .window_done   (window_done),
        .count_start   (lock_count_start),
        .count_short   (lock_count_short),
        .count_abort   (lock_count_abort),
        .count_busy    (lock_count_busy),
        .count_done    (lock_count_done),
        .count_timeout (lock_count_timeout),
        .count         (lock_count)
    );

    freq_counter #(
        .WINDOW (LOCK_WINDOW),
        .SHORT  (SHORT_WINDOW),
        .WIDTH  (COUNT_WIDTH)
    ) lock_counter (
        .ref_clk      (ref_clk),
        .ref_rst_n    (ref_rst_n),
        .fb_clk       (fb_clk),
        .fb_rst_n     (fb_rst_n),
        .start        (lock_count_start),
        .short_window (lock_count_short),
        .abort        (lock_count_abort),
        .busy         (lock_count_busy),
        .done         (lock_count_done),
        .timed_out    (lock_count_timeout),
        .count        (lock_count)
    );

    // DUTY TRIM
    duty_trim #(
        .WAIT (TRIM_WAIT)
    ) duty (
        .ref_clk    (ref_clk),
        .rst_n      (ref_rst_n),
        .enable     (trim_enable),
        .start      (trim_start),
        .duty_high  (duty_high),
        .load       (trim_write),
        .load_value (reg_wdata[3:0]),
        .trim       (trim),
        .running    (),
        .done       (trim_done)
    );

    // RATIO TO FB_CLK
    logic        load, load_ramp;
    logic [28:0] load_ratio;

    ratio_cdc ratio_crossing (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .fb_clk     (fb_clk),
        .fb_rst_n   (fb_rst_n),
        .send       (send),
        .send_ratio (ratio),
        .send_ramp  (send_ramp),
        .pending    (ratio_pending),
        .load       (load),
        .load_ratio (load_ratio),
        .load_ramp  (load_ramp)
    );

    // FB_CLK CONTROLS
    logic search_fb, spread_fb, integer_fb;

    sync_bit search_sync  (.clk(fb_clk), .rst_n(fb_rst_n), .d(search_mode),               .q(search_fb));
    sync_bit spread_sync  (.clk(fb_clk), .rst_n(fb_rst_n), .d(spread_active && spread_en), .q(spread_fb));
    sync_bit integer_sync (.clk(fb_clk), .rst_n(fb_rst_n), .d(integer_mode),              .q(integer_fb));

    // RAMP AND FEEDBACK PATH
    logic [28:0] ratio_fb;
    logic        hold, at_top, ramping;
    logic [4:0]  m_fb;

    ratio_ramp ramp (
        .fb_clk     (fb_clk),
        .rst_n      (fb_rst_n),
        .load       (load),
        .load_ratio (load_ratio),
        .load_ramp  (load_ramp),
        .at_top     (at_top),
        .ratio      (ratio_fb),
        .hold       (hold),
        .ramping    (ramping)
    );

    sync_bit ramp_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ramping), .q(ramp_busy_sync));

    goasc_fb feedback (
        .fb_clk       (fb_clk),
        .rst_n        (fb_rst_n),
        .ratio        (ratio_fb),
        .spread_en    (spread_fb),
        .hold         (hold),
        .integer_mode (integer_fb),
        .m            (m_fb),
        .saturated    (),
        .n_mod        (),
        .at_top       (at_top)
    );

    // Both mux inputs and the select are fb_clk registers, so m changes only
    // just after an fb_clk edge.
    assign m = search_fb ? M_SEARCH : m_fb;

    // REFERENCE MONITOR
    // Armed only in frequency lock, where fb_clk rises with ref_clk. During
    // pull-in the modulator moves fb_clk's period by up to 3 / N a cycle, and
    // the monitor could then miss enough reference toggles to raise a false loss.
    ref_monitor monitor (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .fb_clk    (fb_clk),
        .fb_rst_n  (fb_rst_n),
        .arm       (in_lock),
        .ack       (ref_lost_ack),
        .ref_lost  (ref_lost_fb)
    );

    sync_bit lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost_fb), .q(ref_lost_sync));

    // A stopped reference freezes every ref_clk register, so the monitor gates
    // these outputs itself.
    assign clk_en = clk_en_ref && !ref_lost_fb;
    assign cp_en  = cp_en_ref && !ref_lost_fb;
    assign locked = locked_ref && !ref_lost_fb;

endmodule
`default_nettype wire
