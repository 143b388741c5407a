// Down-spread triangle on the divide ratio, 1250 fb_clk cycles a period.
module spread_triangle (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        spread_en,
    input  logic [28:0] ratio,      // Q5.24, top of the spread
    output logic [28:0] n_mod       // Q5.24
);

    // STEP_GAIN is 0.0085 / 625 in Q40 (14953358.14 rounded down by 0.14).
    // With the step floored to Q40 the depth 625 * step sits less than 1.7e-8
    // of itself below 0.0085 * ratio, about 3e-9 in ratio units at 20.0.
    localparam logic [23:0] STEP_GAIN = 24'd14953358;
    localparam int          HALF      = 625;
    localparam int          PERIOD    = 2 * HALF;

    logic [4:0]  gain_bit;
    logic [28:0] partial;
    logic [29:0] partial_sum;
    logic [28:0] product;           // ratio * STEP_GAIN / 2^24, Q40
    logic        product_ready;

    logic [10:0] phase;
    logic [28:0] step;              // Q40 per fb_clk cycle
    logic [39:0] offset;            // Q40, 0 at the top, 625 * step at the bottom

    // SERIAL STEP PRODUCT
    // One gain bit a cycle, LSB first, halving after each add, so the 24th
    // cycle leaves floor(ratio * STEP_GAIN / 2^24) exactly. This keeps a
    // 29 x 24 multiplier out of the 3.5 ns fb_clk path.
    assign partial_sum = {1'b0, (gain_bit == '0) ? 29'd0 : partial}
                       + (STEP_GAIN[gain_bit] ? {1'b0, ratio} : 30'd0);

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_bit      <= '0;
            partial       <= '0;
            product       <= '0;
            product_ready <= 1'b0;
        end else begin
            partial  <= partial_sum[29:1];
            gain_bit <= (gain_bit == 5'd23) ? '0 : gain_bit + 5'd1;
            if (gain_bit == 5'd23) begin
                product       <= partial_sum[29:1];
                product_ready <= 1'b1;
            end
        end
    end

    // PHASE AND STEP
    // The step is taken only at the top of a period, so every period walks
    // the same step 625 times down and 625 times up and returns to zero.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            step   <= '0;
            offset <= '0;
        end else if (!spread_en) begin
            phase  <= '0;
            step   <= '0;
            offset <= '0;
        end else if (phase == '0) begin
            if (product_ready) begin
                phase  <= 11'd1;
                step   <= product;
                offset <= 40'(product);
            end
        end else begin
            phase <= (phase == 11'(PERIOD - 1)) ? '0 : phase + 11'd1;
            if (phase < 11'(HALF))
                offset <= offset + 40'(step);
            else
                offset <= offset - 40'(step);
        end
    end

    // OUTPUT REGISTER
    // The offset is truncated to Q24, at most one LSB (6e-8) deep, to keep a
    // second carry chain out of this path.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n)
            n_mod <= '0;
        else if (!spread_en)
            n_mod <= ratio;
        else
            n_mod <= ratio - 29'(offset[39:16]);
    end

endmodule
