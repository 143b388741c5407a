// Start-up, calibration, lock and retune sequencer on ref_clk.
`default_nettype none
module goasc_sequencer #(
    parameter int BIAS_CYCLES     = 100,    // 2 us
    parameter int PRESET_CYCLES   = 25,     // 0.5 us
    parameter int ACQUIRE_WINDOWS = 32,     // lock windows before calibration fails
    parameter int ACCEPT_CYCLES   = 1300,   // one triangle period in lock, and margin
    parameter int STEP_CYCLES     = 100,    // loop settling after a band step
    parameter int FLAG_CYCLES     = 4       // a vwin flag counts once held this long
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    // REGISTERS
    input  logic       enable,
    input  logic       integer_mode,
    input  logic       table_mode,
    input  logic       ratio_write,
    input  logic       ctrl_write,
    input  logic       status_read,
    output logic       busy,
    output logic       cal_failed,
    output logic       search_running,
    output logic       drift_step,
    output logic       end_flag,
    output logic       ref_lost_status,

    // ANALOG FLAGS
    input  logic       vctrl_low,
    input  logic       vctrl_high,

    // REFERENCE MONITOR
    input  logic       ref_lost_seen,
    output logic       ref_lost_ack,

    // BAND SEARCH
    input  logic [5:0] band,
    input  logic       search_done,
    input  logic       search_end_miss,
    input  logic       search_no_clock,
    input  logic       search_overflow,
    input  logic       table_valid,
    input  logic       target_far,
    output logic       search_enable,
    output logic       search_start,
    output logic       search_lookup,
    output logic       band_up,
    output logic       band_down,

    // LOCK DETECTOR
    input  logic       in_lock,
    input  logic       lock_lost,
    input  logic       window_done,
    output logic       lock_enable,
    output logic       lock_fast,

    // DUTY TRIM
    input  logic       trim_done,
    output logic       trim_enable,
    output logic       trim_start,

    // RATIO TO FB_CLK
    input  logic       ratio_pending,
    input  logic       ramp_busy,
    output logic       send,
    output logic       send_ramp,

    // CONTROLS
    output logic       bias_en,
    output logic       preset_en,
    output logic       cp_en,
    output logic       ring_en,
    output logic       clk_en,
    output logic       locked,
    output logic       search_mode,     // divider at its search modulus
    output logic       spread_active
);

    typedef enum logic [3:0] {
        IDLE, BIAS, PRESET, SEARCH, ACQUIRE, WATCH, TRIM, LOCKED, RAMP, STEP, FAILED
    } state_t;

    localparam int TIMER_WIDTH  = $clog2(ACCEPT_CYCLES + 1);
    localparam int WINDOW_WIDTH = $clog2(ACQUIRE_WINDOWS + 1);
    localparam int FLAG_WIDTH   = $clog2(FLAG_CYCLES + 1);

    state_t                  state;
    logic [TIMER_WIDTH-1:0]  timer;
    logic [WINDOW_WIDTH-1:0] windows;
    logic [FLAG_WIDTH-1:0]   low_count, high_count;
    logic [1:0]              ramp_wait;
    logic                    end_pending;       // the search ended on an end code that misses
    logic                    after_step;        // relock after a drift step, no trim
    logic                    fast;              // relock on the table's band, short lock windows
    logic                    ref_lost_last;

    logic low_flag, high_flag, any_flag;
    logic confirmed, acquired, settled, step_down, step_up;
    logic command, ref_lost_rise;
    logic rerun_search, ramp_command, restart;
    logic table_ready, relock_write, relock_flag, relock;

    // FLAG FILTER
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            low_count  <= '0;
            high_count <= '0;
        end else begin
            if (!vctrl_low)
                low_count <= '0;
            else if (low_count != FLAG_WIDTH'(FLAG_CYCLES))
                low_count <= low_count + 1'b1;
            if (!vctrl_high)
                high_count <= '0;
            else if (high_count != FLAG_WIDTH'(FLAG_CYCLES))
                high_count <= high_count + 1'b1;
        end
    end

    assign low_flag  = low_count == FLAG_WIDTH'(FLAG_CYCLES);
    assign high_flag = high_count == FLAG_WIDTH'(FLAG_CYCLES);
    assign any_flag  = low_flag || high_flag;

    // RESTART CONDITIONS
    // A flag in lock that a step inside the half cannot cure reruns the search,
    // except at the two end codes, where it only raises end_flag. A ring that still
    // drifts can raise a flag while the loop acquires or trims, so the flags are also
    // judged where lock would be declared, and the output stays gated for the step.
    // In acquisition they are judged as soon as the loop has settled after the search
    // or the last step, since a ring drifting a band in less than four lock windows
    // would otherwise outrun the steps.
    assign confirmed     = state == LOCKED || state == RAMP;
    assign acquired      = state == ACQUIRE && !ratio_pending && !end_pending && (in_lock || timer == '0);
    assign settled       = state == LOCKED || acquired || (state == TRIM && trim_done);
    assign step_down     = low_flag && band != 6'd0;
    assign step_up       = high_flag && !low_flag && band != 6'd63;
    assign command       = ratio_write || ctrl_write;
    assign ref_lost_rise = ref_lost_seen && !ref_lost_last;
    assign table_ready   = table_mode && table_valid;
    assign ramp_command  = ratio_write && confirmed && !integer_mode && !(table_ready && target_far);

    always_comb begin
        rerun_search = 1'b0;
        if (state == RAMP)
            rerun_search = any_flag;
        else if (settled)
            rerun_search = (low_flag && band == 6'd32) || (high_flag && band == 6'd31);
    end

    // With a table, a write that is not ramped and a ramp that runs out of its band
    // take the band from the table. Every other cause sweeps the table again, since
    // the ring may have moved.
    assign relock_write = ratio_write && !ramp_command && table_ready;
    assign relock_flag  = state == RAMP && any_flag && table_ready;
    assign relock       = state != IDLE && state != BIAS && (relock_write || relock_flag);

    assign restart = state != IDLE && state != BIAS && (
                         ctrl_write
                      || (ratio_write && !ramp_command && !table_ready)
                      || ref_lost_rise
                      || (lock_lost && (state == TRIM || confirmed))
                      || (search_done && search_overflow)
                      || (rerun_search && !relock_flag));

    // One band code toward the middle of the window, with the output gated
    task automatic take_step();
        state      <= STEP;
        timer      <= TIMER_WIDTH'(STEP_CYCLES - 1);
        band_down  <= step_down;
        band_up    <= step_up;
        drift_step <= 1'b1;
    endtask

    // STATE
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            timer           <= '0;
            windows         <= '0;
            ramp_wait       <= '0;
            end_pending     <= 1'b0;
            after_step      <= 1'b0;
            fast            <= 1'b0;
            ref_lost_last   <= 1'b0;
            ref_lost_ack    <= 1'b0;
            cal_failed      <= 1'b0;
            drift_step      <= 1'b0;
            end_flag        <= 1'b0;
            ref_lost_status <= 1'b0;
            search_start    <= 1'b0;
            search_lookup   <= 1'b0;
            trim_start      <= 1'b0;
            band_up         <= 1'b0;
            band_down       <= 1'b0;
            send            <= 1'b0;
            send_ramp       <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            search_lookup <= 1'b0;
            trim_start    <= 1'b0;
            band_up       <= 1'b0;
            band_down     <= 1'b0;
            send          <= 1'b0;
            ref_lost_last <= ref_lost_seen;
            ref_lost_ack  <= ref_lost_seen;

            // Sticky status
            if (command) begin
                cal_failed      <= 1'b0;
                drift_step      <= 1'b0;
                end_flag        <= 1'b0;
                ref_lost_status <= 1'b0;
            end else if (status_read) begin
                drift_step <= 1'b0;
            end
            if (ref_lost_rise)
                ref_lost_status <= 1'b1;

            if (!enable) begin
                state <= IDLE;
            end else if (restart || relock) begin
                state     <= PRESET;
                timer     <= TIMER_WIDTH'(PRESET_CYCLES - 1);
                send      <= 1'b1;
                send_ramp <= 1'b0;
                fast      <= !restart;
            end else if (ramp_command) begin
                state     <= RAMP;
                ramp_wait <= 2'd3;
                send      <= 1'b1;
                send_ramp <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        if (ctrl_write) begin
                            state <= BIAS;
                            timer <= TIMER_WIDTH'(BIAS_CYCLES - 1);
                        end
                    end

                    BIAS: begin
                        if (timer == '0) begin
                            state     <= PRESET;
                            timer     <= TIMER_WIDTH'(PRESET_CYCLES - 1);
                            send      <= 1'b1;
                            send_ramp <= 1'b0;
                            fast      <= 1'b0;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    PRESET: begin
                        if (timer == '0) begin
                            state         <= SEARCH;
                            search_start  <= !fast;
                            search_lookup <= fast;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            if (search_no_clock) begin
                                state      <= FAILED;
                                cal_failed <= 1'b1;
                            end else begin
                                state       <= ACQUIRE;
                                timer       <= TIMER_WIDTH'(STEP_CYCLES - 1);
                                windows     <= '0;
                                end_pending <= search_end_miss;
                                after_step  <= 1'b0;
                            end
                        end
                    end

                    // The timer runs out STEP_CYCLES after the search; STEP has
                    // already waited that long after a step.
                    ACQUIRE: begin
                        if (timer != '0)
                            timer <= timer - 1'b1;
                        if (in_lock && !ratio_pending) begin
                            if (end_pending) begin
                                state <= WATCH;
                                timer <= TIMER_WIDTH'(ACCEPT_CYCLES - 1);
                            end else if (step_down || step_up) begin
                                take_step();
                            end else if (after_step) begin
                                state <= LOCKED;
                            end else begin
                                state      <= TRIM;
                                trim_start <= 1'b1;
                            end
                        end else if (acquired && (step_down || step_up)) begin
                            take_step();
                        end else if (window_done) begin
                            // A band that the search chose and that will not lock has
                            // failed. After a drift step or a band from the table the
                            // search gets another try.
                            if (windows == WINDOW_WIDTH'(ACQUIRE_WINDOWS - 1)) begin
                                if (after_step || fast) begin
                                    state     <= PRESET;
                                    timer     <= TIMER_WIDTH'(PRESET_CYCLES - 1);
                                    send      <= 1'b1;
                                    send_ramp <= 1'b0;
                                    fast      <= 1'b0;
                                end else begin
                                    state      <= FAILED;
                                    cal_failed <= 1'b1;
                                end
                            end else begin
                                windows <= windows + 1'b1;
                            end
                        end
                    end

                    // End code on the spread for a whole triangle period
                    WATCH: begin
                        if (any_flag || lock_lost) begin
                            state      <= FAILED;
                            cal_failed <= 1'b1;
                        end else if (timer == '0) begin
                            state       <= TRIM;
                            trim_start  <= 1'b1;
                            end_pending <= 1'b0;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    TRIM: begin
                        if (trim_done && (step_down || step_up))
                            take_step();
                        else if (trim_done)
                            state <= LOCKED;
                    end

                    // Drift steps toward the middle of the window
                    LOCKED: begin
                        if (step_down || step_up)
                            take_step();
                        else if (any_flag)
                            end_flag <= 1'b1;
                    end

                    // The word and its ack cross separately from ramp_busy, so the
                    // wait allows one more cycle for ramp_busy to arrive.
                    RAMP: begin
                        if (ratio_pending)
                            ramp_wait <= 2'd3;
                        else if (ramp_wait != 2'd0)
                            ramp_wait <= ramp_wait - 2'd1;
                        else if (!ramp_busy)
                            state <= LOCKED;
                    end

                    STEP: begin
                        if (timer == '0) begin
                            state      <= ACQUIRE;
                            windows    <= '0;
                            after_step <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // INTERNAL CONTROLS
    assign search_enable  = state == SEARCH;
    assign trim_enable    = state == TRIM;
    assign lock_enable    = state == ACQUIRE || state == WATCH || state == TRIM || confirmed;
    assign lock_fast      = fast && state == ACQUIRE;
    assign search_running = state == SEARCH;
    assign busy           = state != IDLE && state != LOCKED && state != FAILED;

    // ANALOG CONTROLS
    // Registered from the state so that no decode glitch reaches the analog side.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en       <= 1'b0;
            preset_en     <= 1'b0;
            cp_en         <= 1'b0;
            ring_en       <= 1'b0;
            clk_en        <= 1'b0;
            locked        <= 1'b0;
            search_mode   <= 1'b0;
            spread_active <= 1'b0;
        end else begin
            bias_en       <= state != IDLE;
            preset_en     <= state == PRESET || state == SEARCH;
            cp_en         <= lock_enable || state == STEP;
            ring_en       <= state != IDLE && state != BIAS;
            clk_en        <= state == TRIM || confirmed;
            locked        <= confirmed;
            search_mode   <= state == PRESET || state == SEARCH;
            spread_active <= lock_enable || state == STEP;
        end
    end

endmodule
`default_nettype wire
