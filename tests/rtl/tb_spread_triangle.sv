// Self-checking testbench for spread_triangle.
`timescale 1ns/1ps
module tb_spread_triangle;

    localparam int    PERIOD  = 1250;
    localparam int    PERIODS = 10;
    localparam real   ONE     = 16777216.0;

    logic        fb_clk    = 1'b0;
    logic        rst_n     = 1'b0;
    logic        spread_en = 1'b0;
    logic [28:0] ratio     = '0;
    logic        hold      = 1'b0;
    logic [28:0] n_mod;
    logic        at_top;

    logic [28:0] first_period [PERIOD];


    spread_triangle dut (
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .spread_en (spread_en),
        .hold      (hold),
        .ratio     (ratio),
        .n_mod     (n_mod),
        .at_top    (at_top)
    );

    always #5 fb_clk = ~fb_clk;

    `include "checks.svh"

    // ONE RATIO
    // Samples are read after each edge. The triangle starts once the serial
    // step product is ready, so sample 0 is taken after the edge that moves
    // the phase from 0 to 1, when n_mod still shows the top.
    task automatic run_ratio(input real value);
        logic [28:0] top, bottom, sample, previous;
        int          top_count, bottom_count, last_top, last_bottom;
        int          top_gap, bottom_gap, turn_down, turn_up;
        bit          same, gaps_ok, slope_ok;
        real         depth_pct, mean, step_q24;
        longint      total;
        string       name;

        name = $sformatf("ratio %.4f", value);
        @(negedge fb_clk);
        rst_n     = 1'b0;
        spread_en = 1'b1;
        ratio     = 29'($rtoi(value * ONE + 0.5));
        @(negedge fb_clk);
        rst_n = 1'b1;

        for (int wait_edges = 0; wait_edges < 100 && dut.phase != 11'd1; wait_edges++)
            @(posedge fb_clk) #1;
        check(dut.phase == 11'd1, $sformatf("%s triangle started", name));

        top          = '0;
        bottom       = '1;
        top_count    = 0;
        bottom_count = 0;
        last_top     = -1;
        last_bottom  = -1;
        gaps_ok      = 1'b1;
        slope_ok     = 1'b1;
        same         = 1'b1;
        total        = 0;
        turn_down    = -1;
        turn_up      = -1;
        previous     = ratio;
        step_q24     = 0.0085 * value * ONE / 625.0;

        for (int k = 0; k < PERIODS * PERIOD; k++) begin
            if (k > 0)
                @(posedge fb_clk) #1;
            sample = n_mod;

            if (k < PERIOD) begin
                first_period[k] = sample;
                total += sample;
            end else if (sample != first_period[k % PERIOD]) begin
                same = 1'b0;
            end

            if (sample > top)    top    = sample;
            if (sample < bottom) bottom = sample;

            // Extremes and their spacing
            if (sample == ratio) begin
                if (last_top >= 0 && k - last_top != PERIOD) gaps_ok = 1'b0;
                last_top = k;
                top_count++;
            end
            if (k > 0 && sample < previous && k % PERIOD == PERIOD / 2) begin
                if (last_bottom >= 0 && k - last_bottom != PERIOD) gaps_ok = 1'b0;
                last_bottom = k;
                bottom_count++;
            end

            // Slope: one step a cycle, down for 625 and up for 625
            if (k > 0 && k < PERIOD) begin
                if (k <= PERIOD / 2) begin
                    if (real'(previous) - real'(sample) - step_q24 > 1.0 ||
                        step_q24 - (real'(previous) - real'(sample)) > 1.0)
                        slope_ok = 1'b0;
                end else begin
                    if (real'(sample) - real'(previous) - step_q24 > 1.0 ||
                        step_q24 - (real'(sample) - real'(previous)) > 1.0)
                        slope_ok = 1'b0;
                end
            end
            previous = sample;
        end

        depth_pct = 100.0 * (real'(top) - real'(bottom)) / real'(ratio);
        mean      = real'(total) / real'(PERIOD) / ONE;

        check(top == ratio, $sformatf("%s top %.8f", name, real'(top) / ONE));
        check(first_period[0] == ratio && first_period[PERIOD / 2] == bottom,
              $sformatf("%s turning points at 0 and 625", name));
        check(top_count == PERIODS && bottom_count == PERIODS && gaps_ok,
              $sformatf("%s period, %0d tops and %0d bottoms", name, top_count, bottom_count));
        check(slope_ok, $sformatf("%s constant step", name));
        check(depth_pct > 0.84 && depth_pct < 0.86,
              $sformatf("%s depth %.6f %%", name, depth_pct));
        check(same, $sformatf("%s periods 2 to %0d repeat the first exactly", name, PERIODS));
        check(mean - (value - 0.0085 * value / 2.0) < 1.0e-6 &&
              (value - 0.0085 * value / 2.0) - mean < 1.0e-6,
              $sformatf("%s mean %.8f", name, mean));
        $display("%s: n_mod %.8f to %.8f, depth %.6f %%, mean %.8f",
                 name, real'(bottom) / ONE, real'(top) / ONE, depth_pct, mean);
    endtask

    // SPREAD OFF
    task automatic run_off(input real value);
        bit flat = 1'b1;
        @(negedge fb_clk);
        spread_en = 1'b0;
        ratio     = 29'($rtoi(value * ONE + 0.5));
        @(posedge fb_clk);
        repeat (2 * PERIOD) begin
            @(posedge fb_clk);
            #1 if (n_mod != ratio) flat = 1'b0;
        end
        check(flat, $sformatf("spread off holds n_mod at %.4f", value));
    endtask

    initial begin
        run_ratio(20.0);
        run_ratio(10.0);
        run_ratio(14.7654321);
        run_off(20.0);
        run_off(12.3);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
