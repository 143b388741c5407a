// Ratio in force on fb_clk, moved to a new target in one jump or along a ramp.
`default_nettype none
module ratio_ramp (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        load,           // pulse
    input  logic [28:0] load_ratio,     // Q5.24
    input  logic        load_ramp,
    input  logic        at_top,         // the triangle is held at the top of the spread
    output logic [28:0] ratio,          // Q5.24, in force
    output logic        hold,           // hold the triangle at its top
    output logic        ramping
);

    localparam logic [28:0] RATIO_RESET = 29'd20 << 24;

    logic [28:0] target;
    logic        arming;
    logic        rising;
    logic [29:0] rise_distance;     // both signs are formed at the load, so arming only selects
    logic [28:0] fall_distance;
    logic [28:0] remaining;
    logic [28:0] remaining_after;
    logic        last;              // remaining is under one step
    logic [12:0] step;              // Q5.24 per fb_clk cycle, under 2^13 for any ratio below 32
    logic [28:0] advance_step;      // complemented for a falling ramp
    logic [28:0] advance_sum;
    logic        advance;           // move the ratio by advance_step next edge
    logic        finishing;         // put the ratio on the target next edge

    // RAMP STEP
    // N (2^-17 + 2^-18) is 0.84 of the triangle's slope of 0.0085 N in 625
    // cycles. The step lags the ratio by a cycle, which moves it by far less
    // than that margin.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n)
            step <= '0;
        else
            step <= 13'(ratio >> 17) + 13'(ratio >> 18);
    end

    assign remaining_after = remaining - 29'(step);
    assign last            = remaining[28:13] == '0 && remaining[12:0] < step;

    // One adder for both directions: a falling ramp adds the complement of the
    // step and a carry in.
    assign advance_sum = ratio + advance_step + 29'(!rising);

    // RATIO
    // Kept on the free-running clock: it starts the longest fb_clk paths, into the triangle.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n)
            ratio <= RATIO_RESET;
        else if (load) begin
            if (!load_ramp)
                ratio <= load_ratio;
        end else if (finishing)
            ratio <= target;
        else if (advance)
            ratio <= advance_sum;
    end

    // TARGET AND RAMP
    // The distance is counted down one edge ahead of the ratio, so the end
    // test drives two flops and never the 29-bit ratio mux. A load in the middle of
    // a ramp measures the new distance from the ratio in force, so a retarget
    // never jumps. With no load and no ramp under way the registers hold, so their clock stops.
    logic ramp_clk;

    clock_gate ramp_gate (
        .clk       (fb_clk),
        .rst_n     (rst_n),
        .enable    (load || arming || advance || finishing || (ramping && at_top)),
        .gated_clk (ramp_clk)
    );

    always_ff @(posedge ramp_clk or negedge rst_n) begin
        if (!rst_n) begin
            target        <= RATIO_RESET;
            arming        <= 1'b0;
            rising        <= 1'b0;
            rise_distance <= '0;
            fall_distance <= '0;
            remaining     <= '0;
            advance_step  <= '0;
            advance       <= 1'b0;
            finishing     <= 1'b0;
            hold          <= 1'b0;
            ramping       <= 1'b0;
        end else if (load && !load_ramp) begin
            target    <= load_ratio;
            arming    <= 1'b0;
            advance   <= 1'b0;
            finishing <= 1'b0;
            hold      <= 1'b0;
            ramping   <= 1'b0;
        end else if (load) begin
            target        <= load_ratio;
            rise_distance <= {1'b0, load_ratio} - {1'b0, ratio};
            fall_distance <= ratio - load_ratio;
            arming        <= 1'b1;
            advance    <= 1'b0;
            finishing  <= 1'b0;
            hold       <= 1'b1;
            ramping    <= 1'b1;
        end else begin
            advance <= 1'b0;
            if (finishing) begin
                finishing <= 1'b0;
                hold      <= 1'b0;
                ramping   <= 1'b0;
            end

            // Count the distance down
            if (arming) begin
                arming    <= 1'b0;
                rising    <= !rise_distance[29];
                remaining <= rise_distance[29] ? fall_distance : rise_distance[28:0];
            end else if (ramping && at_top && !finishing) begin
                remaining    <= remaining_after;
                advance_step <= 29'(step) ^ {29{!rising}};
                advance      <= !last;
                finishing    <= last;
            end
        end
    end

endmodule
`default_nettype wire
