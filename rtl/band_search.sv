// Band search at the preset voltage: pick the half at code 32, then a rising search inside it.
`default_nettype none
module band_search #(
    parameter int GAP      = 4,     // ref_clk cycles for the ring to settle on a new code
    parameter int WIDTH    = 12,
    parameter int FRACTION = 4      // fraction bits of the target
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             enable,        // low aborts a search
    input  logic             start,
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
    output logic             count_start,
    input  logic             count_done,
    input  logic             count_timeout,
    input  logic [WIDTH-1:0] count
);

    localparam int GAP_WIDTH = $clog2(GAP + 1);

    typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, FINISH} phase_t;
    typedef enum logic [1:0] {HALF_TRIAL, BIT_TRIALS, ZERO_TRIAL} stage_t;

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

    // Counts are compared with the target in its own fixed point.
    assign is_slow    = {result, FRACTION'(0)} <= target;
    assign slow_error = {1'b0, target} - {1'b0, slow_count, FRACTION'(0)};
    assign fast_error = {1'b0, fast_count, FRACTION'(0)} - {1'b0, target};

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
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;

            if (!enable && phase != IDLE)
                phase <= IDLE;
            else case (phase)
                IDLE: begin
                    if (start) begin
                        phase      <= SETTLE;
                        stage      <= HALF_TRIAL;
                        wait_count <= GAP_WIDTH'(GAP);
                        band       <= 6'd32;
                        accepted   <= '0;
                        have_slow  <= 1'b0;
                        have_fast  <= 1'b0;
                        end_miss   <= 1'b0;
                        no_clock   <= 1'b0;
                        overflow   <= 1'b0;
                    end else if (load) begin
                        band <= load_value;
                    end else if (step_up && band != 6'd63) begin
                        band <= band + 6'd1;
                    end else if (step_down && band != 6'd0) begin
                        band <= band - 6'd1;
                    end
                end

                SETTLE: begin
                    if (wait_count == '0) begin
                        phase       <= MEASURE;
                        count_start <= 1'b1;
                    end else begin
                        wait_count <= wait_count - 1'b1;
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

                        default: begin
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
