// Self-checking testbench for mash111.
`timescale 1ns/1ps
module tb_mash111;

    localparam int CYCLES = 65536;
    localparam int STAGES = 4;           // fraction in to y out

    logic              fb_clk = 1'b0;
    logic              rst_n  = 1'b0;
    logic              enable = 1'b0;
    logic [23:0]       frac   = '0;
    logic signed [3:0] y;


    mash111 dut (
        .fb_clk (fb_clk),
        .rst_n  (rst_n),
        .enable (enable),
        .frac   (frac),
        .y      (y)
    );

    always #5 fb_clk = ~fb_clk;

    `include "checks.svh"

    // Reset, then present the fraction before the first edge.
    task automatic restart(input logic [23:0] value);
        @(negedge fb_clk);
        rst_n  = 1'b0;
        enable = 1'b0;
        @(negedge fb_clk);
        frac   = value;
        enable = 1'b1;
        rst_n  = 1'b1;
    endtask

    // KNOWN SEQUENCES
    // Worked by hand from the three accumulators starting at zero, read after
    // edges 1 to 12 following the release of reset.
    int half_expected    [12] = '{0, 0, 0, 0, 2, -1, 1, 0, 2, -1, 1, 0};
    int quarter_expected [12] = '{0, 0, 0, 0, 1, -1, 2, -2, 3, -2, 1, 0};

    task automatic known_sequence(input logic [23:0] value, input bit quarter,
                                  input string name);
        int got, expected;
        bit same = 1'b1;
        restart(value);
        for (int k = 0; k < 12; k++) begin
            @(posedge fb_clk);
            #1 got = y;
            expected = quarter ? quarter_expected[k] : half_expected[k];
            if (got != expected) begin
                same = 1'b0;
                $display("  %s edge %0d: y = %0d, expected %0d", name, k + 1, got, expected);
            end
        end
        check(same, $sformatf("%s sequence", name));
    endtask

    // MEAN, RANGE AND SHAPING
    task automatic long_run(input logic [23:0] value);
        real    target, mean, error_sum, worst;
        longint total;
        int     low, high;
        string  name;

        target = real'(value) / 16777216.0;
        name   = $sformatf("frac %.8f", target);
        restart(value);
        total     = 0;
        error_sum = 0.0;
        worst     = 0.0;
        low       = 0;
        high      = 0;

        // The first STAGES - 1 outputs belong to the zero input before the
        // first edge, so the error sum counts from there.
        for (int k = 1; k <= CYCLES + STAGES - 1; k++) begin
            @(posedge fb_clk);
            #1;
            if (y < low)  low  = y;
            if (y > high) high = y;
            if (k >= STAGES) begin
                total     += y;
                error_sum += real'(y) - target;
                if (error_sum > worst)  worst = error_sum;
                if (-error_sum > worst) worst = -error_sum;
            end
        end

        mean = real'(total) / real'(CYCLES);
        check(mean - target < 1.0e-4 && target - mean < 1.0e-4,
              $sformatf("%s mean %.8f", name, mean));
        check(low >= -3 && high <= 4, $sformatf("%s range %0d..%0d", name, low, high));
        check(worst <= 4.0, $sformatf("%s error sum reached %.3f", name, worst));
        $display("%s: mean %.8f, y %0d..%0d, largest error sum %.3f",
                 name, mean, low, high, worst);
    endtask

    // SLOW RAMP
    // The error sum equals the second difference of the third residue, so it
    // stays inside +-2 while the fraction moves. Comparing y with a sample
    // one edge off breaks that bound, which makes this the latency check.
    task automatic ramp_run;
        logic [23:0] history [STAGES];
        real         error_sum, worst;
        int          low, high;

        restart(24'd0);
        for (int i = 0; i < STAGES; i++)
            history[i] = '0;
        error_sum = 0.0;
        worst     = 0.0;
        low       = 0;
        high      = 0;

        for (int k = 1; k <= 3 * CYCLES; k++) begin
            @(posedge fb_clk);
            for (int i = STAGES - 1; i > 0; i--)
                history[i] = history[i-1];
            history[0] = frac;
            #1;
            if (y < low)  low  = y;
            if (y > high) high = y;
            error_sum += real'(y) - real'(history[STAGES-1]) / 16777216.0;
            if (error_sum > worst)  worst = error_sum;
            if (-error_sum > worst) worst = -error_sum;
            @(negedge fb_clk);
            frac = frac + 24'd771;
        end

        check(low >= -3 && high <= 4, $sformatf("ramp range %0d..%0d", low, high));
        check(worst <= 4.0, $sformatf("ramp error sum reached %.3f", worst));
        check(worst < 2.0, $sformatf("ramp error sum %.3f outside the third-order bound", worst));
        $display("ramp: y %0d..%0d, largest error sum %.3f", low, high, worst);
    endtask

    // DISABLE
    task automatic disabled_run;
        bit quiet = 1'b1;
        restart(24'h555555);
        repeat (20) @(posedge fb_clk);
        @(negedge fb_clk);
        enable = 1'b0;
        @(posedge fb_clk);
        repeat (20) begin
            @(posedge fb_clk);
            #1 if (y != 0) quiet = 1'b0;
        end
        check(quiet, "y held at zero while disabled");
    endtask

    initial begin
        known_sequence(24'h800000, 1'b0, "frac 0.5");
        known_sequence(24'h400000, 1'b1, "frac 0.25");

        long_run(24'h800000);
        long_run(24'h400000);
        long_run(24'd1677722);           // 0.1
        long_run(24'd5592405);           // 1/3
        long_run(24'd11863283);          // 0.7071
        long_run(24'd16760439);          // 0.999
        long_run(24'd1);                 // one LSB

        ramp_run;
        disabled_run;

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
