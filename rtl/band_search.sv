// Band search at the preset voltage, on live counts or on a table of every code's count.
`default_nettype none
module band_search #(
    parameter int GAP         = 4,      // ref_clk cycles for the ring to settle on a new code
    parameter int WIDTH       = 12,
    parameter int FRACTION    = 4,      // fraction bits of the target
    parameter int TABLE_SHIFT = 1       // octaves between a sweep window and a trial window
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             enable,        // low aborts a search
    input  logic             start,
    input  logic             table_mode,    // a start sweeps every code into the table first
    input  logic             lookup,        // search on the table's counts, no window counted
    input  logic [WIDTH+FRACTION-1:0] target,   // count expected at the commanded ratio
    input  logic             step_up,
    input  logic             step_down,
    input  logic             load,
    input  logic [5:0]       load_value,
    output logic [5:0]       band,
    output logic             done,          // pulse
    output logic             end_miss,      // with done
    output logic             no_clock,      // with done, a window had no answer
    output logic             overflow,      // with done, a window count saturated
    output logic             table_valid,
    output logic             target_far,    // the target lies beyond any reach of the present band
    output logic             count_start,
    output logic             count_short,   // the window of a sweep
    output logic             count_abort,
    input  logic             count_busy,
    input  logic             count_done,
    input  logic             count_timeout,
    input  logic [WIDTH-1:0] count
);

    localparam int GAP_WIDTH = $clog2(GAP + 1);

    // A band spans at most 9 % either side of its count at the preset (Kvco / f of
    // 0.45 /V over the vwin thresholds), so a target 1/8 away cannot be reached.
    localparam int REACH_SHIFT = 3;

    typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, FINISH} phase_t;
    typedef enum logic [1:0] {HALF_TRIAL, BIT_TRIALS, ZERO_TRIAL, SWEEP} stage_t;

    phase_t               phase;
    stage_t               stage;
    logic [GAP_WIDTH-1:0] wait_count;
    logic                 upper;                // searching codes 32 to 63
    logic [4:0]           accepted;             // bits kept so far
    logic [2:0]           bit_index;
    logic                 have_slow, have_fast;
    logic [WIDTH-1:0]     slow_count;           // count at code {upper, accepted}
    logic [WIDTH-1:0]     fast_count;           // count at code {upper, accepted + 1}
    logic [WIDTH-1:0]     result;
    logic                 is_slow;
    logic [WIDTH+FRACTION:0] slow_error, fast_error;
    logic                 from_table;           // trials read the table
    logic [WIDTH-TABLE_SHIFT-1:0] counts [64];  // count of each code at the preset, zero LSBs dropped
    logic [WIDTH-1:0]     table_count;          // count of the present band
    logic [WIDTH+FRACTION:0] band_level, distance;

    // Counts are compared with the target in its own fixed point.
    assign is_slow    = {result, FRACTION'(0)} <= target;
    assign slow_error = {1'b0, target} - {1'b0, slow_count, FRACTION'(0)};
    assign fast_error = {1'b0, fast_count, FRACTION'(0)} - {1'b0, target};

    assign count_short = stage == SWEEP;
    assign count_abort = !enable;

    // REACH OF THE PRESENT BAND
    assign band_level = {1'b0, table_count, FRACTION'(0)};
    assign distance   = band_level > {1'b0, target} ? band_level - {1'b0, target}
                                                    : {1'b0, target} - band_level;
    assign target_far = distance > (band_level >> REACH_SHIFT);

    // TABLE
    // The reset stays: every flop of the kit has one, and a flop without it would only have
    // its reset pin tied high through a tie cell of its own.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int code = 0; code < 64; code++)
                counts[code] <= '0;
        end else if (phase == DECIDE && stage == SWEEP) begin
            counts[band] <= result[WIDTH-TABLE_SHIFT-1:0];
        end
    end

    assign table_count = {counts[band], TABLE_SHIFT'(0)};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            stage       <= HALF_TRIAL;
            wait_count  <= '0;
            upper       <= 1'b0;
            accepted    <= '0;
            bit_index   <= '0;
            have_slow   <= 1'b0;
            have_fast   <= 1'b0;
            slow_count  <= '0;
            fast_count  <= '0;
            result      <= '0;
            band        <= '0;
            done        <= 1'b0;
            end_miss    <= 1'b0;
            no_clock    <= 1'b0;
            overflow    <= 1'b0;
            count_start <= 1'b0;
            from_table  <= 1'b0;
            table_valid <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;

            if (!enable && phase != IDLE)
                phase <= IDLE;
            else case (phase)
                IDLE: begin
                    if (start || lookup) begin
                        phase      <= SETTLE;
                        stage      <= stage_t'(start && table_mode ? SWEEP : HALF_TRIAL);
                        wait_count <= GAP_WIDTH'(GAP);
                        band       <= start && table_mode ? 6'd0 : 6'd32;
                        from_table <= lookup && !start;
                        accepted   <= '0;
                        have_slow  <= 1'b0;
                        have_fast  <= 1'b0;
                        end_miss   <= 1'b0;
                        no_clock   <= 1'b0;
                        overflow   <= 1'b0;
                        if (start)
                            table_valid <= 1'b0;
                    end else if (load) begin
                        band <= load_value;
                    end else if (step_up && band != 6'd63) begin
                        band <= band + 6'd1;
                    end else if (step_down && band != 6'd0) begin
                        band <= band - 6'd1;
                    end
                end

                // A window left open by a restart is aborted but still answers, and
                // the counter ignores a start until then. The trial starts only on an
                // idle counter, so the one done that MEASURE takes is its own window's.
                SETTLE: begin
                    if (from_table) begin
                        phase  <= DECIDE;
                        result <= table_count;
                    end else if (wait_count != '0) begin
                        wait_count <= wait_count - 1'b1;
                    end else if (!count_busy) begin
                        phase       <= MEASURE;
                        count_start <= 1'b1;
                    end
                end

                MEASURE: begin
                    if (count_done) begin
                        result <= count;
                        if (count_timeout || count == '1) begin
                            phase    <= IDLE;
                            done     <= 1'b1;
                            no_clock <= count_timeout;
                            overflow <= !count_timeout;
                        end else begin
                            phase <= DECIDE;
                        end
                    end
                end

                DECIDE: begin
                    phase      <= SETTLE;
                    wait_count <= GAP_WIDTH'(GAP);
                    case (stage)
                        // Every code in turn, then the search on the table
                        SWEEP: begin
                            if (band == 6'd63) begin
                                stage       <= HALF_TRIAL;
                                band        <= 6'd32;
                                from_table  <= 1'b1;
                                table_valid <= 1'b1;
                            end else begin
                                band <= band + 6'd1;
                            end
                        end

                        // Code 32 already fast at the preset means the lower half.
                        HALF_TRIAL: begin
                            upper      <= is_slow;
                            have_slow  <= is_slow;
                            slow_count <= result;
                            stage      <= BIT_TRIALS;
                            bit_index  <= 3'd4;
                            band       <= {is_slow, 5'b10000};
                        end

                        BIT_TRIALS: begin
                            if (is_slow) begin
                                accepted   <= band[4:0];
                                have_slow  <= 1'b1;
                                slow_count <= result;
                            end else begin
                                have_fast  <= 1'b1;
                                fast_count <= result;
                            end
                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                band      <= {upper, (is_slow ? band[4:0] : accepted)
                                                     | (5'd1 << (bit_index - 3'd1))};
                            end else if (!is_slow && accepted == 5'd0 && !upper && !have_slow) begin
                                // Every trial of the lower half was fast: code 0 is still unmeasured.
                                stage <= ZERO_TRIAL;
                                band  <= 6'd0;
                            end else begin
                                phase <= FINISH;
                            end
                        end

                        ZERO_TRIAL: begin
                            have_slow  <= is_slow;
                            slow_count <= result;
                            phase      <= FINISH;
                        end
                    endcase
                end

                // Nearer of the two last neighbours by signed count
                default: begin
                    phase <= IDLE;
                    done  <= 1'b1;
                    if (!have_slow) begin
                        band     <= 6'd0;
                        end_miss <= 1'b1;
                    end else if (!have_fast) begin
                        band     <= {upper, accepted};
                        end_miss <= upper && accepted == 5'd31;
                    end else if (fast_error < slow_error) begin
                        band <= {upper, accepted + 5'd1};
                    end else begin
                        band <= {upper, accepted};
                    end
                end
            endcase
        end
    end

endmodule
`default_nettype wire
