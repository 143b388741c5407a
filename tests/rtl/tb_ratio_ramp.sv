// Self-checking testbench for ratio_ramp with the triangle held at its top.
`timescale 1ns/1ps
module tb_ratio_ramp;

    localparam real ONE   = 16777216.0;
    localparam real SLOPE = 0.0085 / 625.0;     // of the ratio, per fb_clk cycle

    logic        fb_clk     = 1'b0;
    logic        rst_n      = 1'b0;
    logic        load       = 1'b0;
    logic [28:0] load_ratio = '0;
    logic        load_ramp  = 1'b0;
    logic        spread_en  = 1'b0;
    logic [28:0] ratio, n_mod;
    logic        hold, ramping, at_top;

    ratio_ramp ramp (
        .fb_clk     (fb_clk),
        .rst_n      (rst_n),
        .load       (load),
        .load_ratio (load_ratio),
        .load_ramp  (load_ramp),
        .at_top     (at_top),
        .ratio      (ratio),
        .hold       (hold),
        .ramping    (ramping)
    );

    spread_triangle triangle (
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

    function automatic logic [28:0] q24(input real value);
        return 29'($rtoi(value * ONE + 0.5));
    endfunction

    task automatic send(input real value, input bit ramped);
        @(negedge fb_clk);
        load       = 1'b1;
        load_ratio = q24(value);
        load_ramp  = ramped;
        @(negedge fb_clk);
        load = 1'b0;
    endtask

    // Watch n_mod and the ratio each cycle until the ramp ends or a retarget
    // is due. Neither may move faster than the triangle's own slope.
    task automatic watch(input string name, input real goal, input int limit,
                         output int cycles, output int moving);
        real previous_n, previous_r, n, r, worst_n, worst_r, top;
        bit  overshoot;
        previous_n = real'(n_mod) / ONE;
        previous_r = real'(ratio) / ONE;
        worst_n    = 0.0;
        worst_r    = 0.0;
        moving     = 0;
        overshoot  = 1'b0;
        top        = previous_r > goal ? previous_r : goal;
        for (cycles = 0; cycles < limit; cycles++) begin
            @(posedge fb_clk);
            #1 n = real'(n_mod) / ONE;
            r = real'(ratio) / ONE;
            if ((n - previous_n) ** 2 > worst_n ** 2) worst_n = n - previous_n;
            if ((r - previous_r) ** 2 > worst_r ** 2) worst_r = r - previous_r;
            if (r != previous_r) moving++;
            if (n > top + 1.0 / ONE) overshoot = 1'b1;
            previous_n = n;
            previous_r = r;
            if (!ramping && r == real'(q24(goal)) / ONE) break;
        end
        if (worst_n < 0.0) worst_n = -worst_n;
        if (worst_r < 0.0) worst_r = -worst_r;
        check(worst_n <= SLOPE * top + 1.0 / ONE,
              $sformatf("%s: n_mod step %.3g against the slope %.3g", name, worst_n, SLOPE * top));
        check(worst_r <= SLOPE * top, $sformatf("%s: ratio step %.3g", name, worst_r));
        check(!overshoot, $sformatf("%s: n_mod never above the top", name));
    endtask

    task automatic ramp_case(input real from, input real goal, input bit spread);
        int    cycles, moving, expected;
        string name;
        name = $sformatf("ramp %.3f to %.3f, spread %0d", from, goal, spread);
        spread_en = 1'b0;
        send(from, 1'b0);
        spread_en = spread;
        repeat (300) @(posedge fb_clk);
        send(goal, 1'b1);
        watch(name, goal, 100000, cycles, moving);
        // 0.84 of the slope, measured from the lower ratio
        expected = int'((goal > from ? goal - from : from - goal) / (0.84 * SLOPE * (goal < from ? goal : from)));
        check(ratio == q24(goal) && !ramping && !hold, $sformatf("%s ends on the target", name));
        check(moving >= expected * 0.95 && moving <= expected * 1.1,
              $sformatf("%s moved in %0d cycles, about %0d expected", name, moving, expected));
        repeat (5) @(posedge fb_clk);
        if (spread)
            check(triangle.phase != 11'd0, $sformatf("%s: triangle runs again after the ramp", name));
        $display("%s: %0d cycles, %0d moving", name, cycles, moving);
    endtask

    initial begin
        int cycles, moving;

        #12 rst_n = 1'b1;

        // JUMP
        send(12.345, 1'b0);
        @(posedge fb_clk);
        #1 check(ratio == q24(12.345) && !ramping, "jump load is immediate");

        // RAMPS
        ramp_case(10.0, 10.3, 1'b1);
        ramp_case(20.0, 19.42, 1'b1);
        ramp_case(15.0, 15.2, 1'b0);
        ramp_case(9.915, 9.915, 1'b1);

        // RETARGET FROM THE RATIO IN FORCE
        spread_en = 1'b0;
        send(14.0, 1'b0);
        spread_en = 1'b1;
        repeat (700) @(posedge fb_clk);
        send(14.5, 1'b1);
        watch("retarget, first leg", 14.5, 3000, cycles, moving);
        check(ramping && ratio > q24(14.0) && ratio < q24(14.5), "first leg under way");
        send(14.1, 1'b1);
        watch("retarget, second leg", 14.1, 100000, cycles, moving);
        check(ratio == q24(14.1) && !ramping, "retarget ends on 14.1");

        // A JUMP CANCELS A RAMP
        send(18.0, 1'b1);
        repeat (2000) @(posedge fb_clk);
        send(11.0, 1'b0);
        @(posedge fb_clk);
        #1 check(ratio == q24(11.0) && !ramping && !hold, "a jump cancels the ramp and the hold");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
