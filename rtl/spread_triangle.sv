// Down-spread triangle on the divide ratio, 1250 fb_clk cycles a period.
`default_nettype none
module spread_triangle (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        spread_en,
    input  logic        hold,       // climb back to the top and stay there
    input  logic [28:0] ratio,      // Q5.24, top of the spread
    output logic [28:0] n_mod,      // Q5.24
    output logic        at_top
);

    // STEP_GAIN is 0.0085 / 625 in Q40 (14953358.14 rounded down by 0.14).
    // With the step floored to Q40 the depth 625 * step sits less than 1.7e-8
    // of itself below 0.0085 * ratio, about 3e-9 in ratio units at 20.0.
    localparam logic [23:0] STEP_GAIN = 24'd14953358;
    localparam int          HALF      = 625;
    localparam int          PERIOD    = 2 * HALF;

    logic [4:0]  gain_bit;
    logic [4:0]  gain_bit_next;
    logic        gain_take;         // STEP_GAIN[gain_bit], looked up a cycle ahead
    logic        gain_first;        // gain_bit is 0
    logic [28:0] partial;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [29:0] partial_sum;       // bit 0 is dropped by the halving
    /* verilator lint_on UNUSEDSIGNAL */
    logic [28:0] product;           // ratio * STEP_GAIN / 2^24, Q40
    logic        product_ready;

    logic [10:0] phase;
    logic [10:0] phase_next;
    logic        falling_next;
    logic        at_zero;           // phase == 0, registered with phase
    logic        at_turn;           // phase == HALF - 1, registered with phase
    logic        falling;           // phase is in the first half
    logic        held;              // hold, one cycle late for phase and offset alike
    logic        adding;            // falling && !held
    logic [39:0] operand;           // step, or its complement while climbing, formed a cycle ahead
    logic [28:0] step;              // Q40 per fb_clk cycle
    logic [39:0] offset;            // Q40, 0 at the top, 625 * step at the bottom

    // SERIAL STEP PRODUCT
    // One gain bit a cycle, LSB first, halving after each add, so the 24th
    // cycle leaves floor(ratio * STEP_GAIN / 2^24) exactly. This keeps a
    // 29 x 24 multiplier out of the 3.5 ns fb_clk path. The product restarts
    // whenever the spread is off, so a triangle that starts just after a jump
    // of the ratio never takes a step made from the old ratio.
    assign partial_sum   = {1'b0, gain_first ? 29'd0 : partial} + (gain_take ? {1'b0, ratio} : 30'd0);
    assign gain_bit_next = (gain_bit == 5'd23) ? '0 : gain_bit + 5'd1;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_bit      <= '0;
            gain_take     <= STEP_GAIN[0];
            gain_first    <= 1'b1;
            partial       <= '0;
            product       <= '0;
            product_ready <= 1'b0;
        end else if (!spread_en) begin
            gain_bit      <= '0;
            gain_take     <= STEP_GAIN[0];
            gain_first    <= 1'b1;
            partial       <= '0;
            product_ready <= 1'b0;
        end else begin
            partial    <= partial_sum[29:1];
            gain_bit   <= gain_bit_next;
            gain_take  <= STEP_GAIN[gain_bit_next];
            gain_first <= gain_bit_next == '0;
            if (gain_bit == 5'd23) begin
                product       <= partial_sum[29:1];
                product_ready <= 1'b1;
            end
        end
    end

    // PHASE AND STEP
    // The step is taken only at the top of a period, so every period walks
    // the same step 625 times down and 625 times up and returns to zero.
    // A hold in the falling half mirrors the phase into the rising half, where
    // the offset is the same, so the triangle turns and climbs at its own slope.
    always_comb begin
        if (at_zero)
            phase_next = 11'd1;
        else if (held && falling)
            phase_next = (phase == 11'd1) ? '0 : 11'(PERIOD + 1) - phase;
        else if (phase == 11'(PERIOD - 1))
            phase_next = '0;
        else
            phase_next = phase + 11'd1;
    end

    // The falling half ends at a mirror or after phase HALF - 1, which spares
    // the adder's mode a compare on phase_next.
    assign falling_next = falling && !held && !at_turn;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= '0;
            at_zero <= 1'b1;
            at_turn <= 1'b0;
            falling <= 1'b0;
            held    <= 1'b0;
            adding  <= 1'b0;
            operand <= '0;
            step    <= '0;
            offset  <= '0;
        end else if (!spread_en) begin
            phase   <= '0;
            at_zero <= 1'b1;
            at_turn <= 1'b0;
            falling <= 1'b0;
            held    <= hold;
            adding  <= 1'b0;
            operand <= '0;
            step    <= '0;
            offset  <= '0;
        end else if (at_zero) begin
            held <= hold;
            if (product_ready && !held) begin
                phase   <= phase_next;
                at_zero <= 1'b0;
                at_turn <= 1'b0;
                falling <= 1'b1;
                adding  <= !hold;
                operand <= hold ? ~40'(product) : 40'(product);
                step    <= product;
                offset  <= 40'(product);
            end
        end else begin
            held    <= hold;
            phase   <= phase_next;
            at_zero <= phase_next == '0;
            at_turn <= phase_next == 11'(HALF - 1);
            falling <= falling_next;
            adding  <= falling_next && !hold;
            operand <= (falling_next && !hold) ? 40'(step) : ~40'(step);
            offset  <= offset + operand + 40'(!adding);
        end
    end

    assign at_top = !spread_en || at_zero;

    // OUTPUT REGISTER
    // The offset is truncated to Q24, at most one LSB (6e-8) deep. The subtraction is a
    // carry-select split at bit 14, because one 29-bit borrow chain missed the slow
    // corner's 4.6 ns fb_clk period by 1 ns; both upper differences form beside the lower.
    // The upper difference with a borrow in, ratio - offset - 1, is ratio + ~offset.
    localparam int SPLIT = 14;

    logic [SPLIT:0]  low_difference;        // borrow out in the top bit
    logic [28:SPLIT] high_offset;
    logic [28:SPLIT] high_no_borrow, high_borrow;

    assign low_difference = {1'b0, ratio[SPLIT-1:0]} - {1'b0, offset[SPLIT+15:16]};
    assign high_offset    = (29 - SPLIT)'(offset[39:SPLIT+16]);
    assign high_no_borrow = ratio[28:SPLIT] - high_offset;
    assign high_borrow    = ratio[28:SPLIT] + ~high_offset;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n)
            n_mod <= '0;
        else if (!spread_en)
            n_mod <= ratio;
        else
            n_mod <= {low_difference[SPLIT] ? high_borrow : high_no_borrow, low_difference[SPLIT-1:0]};
    end

endmodule
`default_nettype wire
