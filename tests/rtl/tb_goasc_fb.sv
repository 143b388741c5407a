// Self-checking testbench for goasc_fb.
`timescale 1ns/1ps
module tb_goasc_fb;

    localparam real ONE     = 16777216.0;
    localparam int  LATENCY = 5;            // n_mod register to m launch

    logic        fb_clk       = 1'b0;
    logic        rst_n        = 1'b0;
    logic [28:0] ratio        = 29'd20 << 24;
    logic        spread_en    = 1'b0;
    logic        integer_mode = 1'b0;
    logic [4:0]  m;
    logic        saturated;
    logic [28:0] n_mod;

    logic [28:0] history [LATENCY + 1];


    goasc_fb dut (
        .fb_clk       (fb_clk),
        .rst_n        (rst_n),
        .ratio        (ratio),
        .spread_en    (spread_en),
        .hold         (1'b0),
        .integer_mode (integer_mode),
        .m            (m),
        .saturated    (saturated),
        .n_mod        (n_mod),
        .at_top       ()
    );

    always #5 fb_clk = ~fb_clk;

    `include "checks.svh"

    function automatic logic [28:0] q24(input real value);
        return 29'($rtoi(value * ONE + 0.5));
    endfunction

    task automatic restart(input real value, input bit spread, input bit integer_only);
        @(negedge fb_clk);
        rst_n        = 1'b0;
        ratio        = q24(value);
        spread_en    = spread;
        integer_mode = integer_only;
        @(negedge fb_clk);
        check(m == 5'd20, "reset value of m");
        rst_n = 1'b1;
        for (int i = 0; i <= LATENCY; i++)
            history[i] = '0;
    endtask

    // One edge: shift the n_mod history and return the sample that the
    // modulus now launched belongs to.
    task automatic next_edge(output logic [28:0] aligned);
        @(posedge fb_clk);
        #1;
        for (int i = LATENCY; i > 0; i--)
            history[i] = history[i-1];
        history[0] = n_mod;
        aligned    = history[LATENCY];
    endtask

    // FRACTIONAL MODE
    // The error sum counts from the first modulus that comes out of the
    // modulator, after the rounded ratio has filled the pipe.
    task automatic run_fractional(input real value, input bit spread, input int cycles,
                                  input real ramp_end);
        logic [28:0] aligned;
        logic [28:0] ramp_step;
        longint      modulus_sum, target_sum;
        real         error_sum, worst, mean_m, mean_n;
        int          low, high, flagged, primed_ok;
        string       name;

        name = $sformatf("%.4f", value);
        if (ramp_end > 0.0)
            name = $sformatf("%s ramp to %.4f", name, ramp_end);
        name = {spread ? "spread " : "flat ", name};
        restart(value, spread, 1'b0);
        ramp_step   = ramp_end > 0.0 ? q24((ramp_end - value) / real'(cycles)) : '0;
        modulus_sum = 0;
        target_sum  = 0;
        error_sum   = 0.0;
        worst       = 0.0;
        low         = 31;
        high        = 0;
        flagged     = 0;
        primed_ok   = 1;

        for (int k = 1; k <= cycles; k++) begin
            next_edge(aligned);
            if (m < low)  low  = m;
            if (m > high) high = m;
            if (saturated) flagged++;
            if (k <= LATENCY) begin
                if (m != 5'($rtoi(real'(ratio) / ONE + 0.5))) primed_ok = 0;
            end else begin
                modulus_sum += m;
                target_sum  += aligned;
                error_sum   += real'(m) - real'(aligned) / ONE;
                if (error_sum > worst)  worst = error_sum;
                if (-error_sum > worst) worst = -error_sum;
            end
            @(negedge fb_clk);
            ratio = ratio + ramp_step;
        end

        mean_m = real'(modulus_sum) / real'(cycles - LATENCY);
        mean_n = real'(target_sum) / ONE / real'(cycles - LATENCY);
        check(primed_ok == 1, $sformatf("%s rounded ratio launched while the pipe fills", name));
        check(mean_m - mean_n < 1.0e-4 && mean_n - mean_m < 1.0e-4,
              $sformatf("%s mean modulus %.6f against n_mod %.6f", name, mean_m, mean_n));
        if (!spread && ramp_end == 0.0)
            check(mean_m - value < 1.0e-4 && value - mean_m < 1.0e-4,
                  $sformatf("%s mean modulus %.6f against the ratio", name, mean_m));
        check(worst <= 4.0, $sformatf("%s error sum reached %.3f", name, worst));
        check(low >= 6 && high <= 24 && flagged == 0,
              $sformatf("%s modulus %0d..%0d, %0d saturated", name, low, high, flagged));
        $display("%s: mean modulus %.6f, n_mod %.6f, m %0d..%0d, largest error sum %.3f",
                 name, mean_m, mean_n, low, high, worst);
    endtask

    // INTEGER MODE
    task automatic run_integer(input real value, input int expected);
        logic [28:0] aligned;
        bit          steady = 1'b1;
        restart(value, 1'b1, 1'b1);
        repeat (3000) begin
            next_edge(aligned);
            if (m != 5'(expected) || saturated) steady = 1'b0;
        end
        check(steady, $sformatf("integer mode %.4f gives %0d", value, expected));
    endtask

    // SATURATION
    task automatic run_saturation(input real value, input int limit);
        logic [28:0] aligned;
        int          low, high, flagged, mismatched;
        restart(value, 1'b0, 1'b0);
        low        = 31;
        high       = 0;
        flagged    = 0;
        mismatched = 0;
        repeat (20000) begin
            next_edge(aligned);
            if (m < low)  low  = m;
            if (m > high) high = m;
            if (saturated) begin
                flagged++;
                if (m != 5'(limit)) mismatched++;
            end
        end
        check(low >= 6 && high <= 24, $sformatf("ratio %.4f modulus %0d..%0d", value, low, high));
        check(flagged > 0 && mismatched == 0,
              $sformatf("ratio %.4f flagged %0d times at %0d", value, flagged, limit));
        $display("saturation %.4f: m %0d..%0d, flagged %0d of 20000", value, low, high, flagged);
    endtask

    initial begin
        run_fractional(15.3, 1'b0, 65536, 0.0);
        run_fractional(9.915, 1'b0, 65536, 0.0);
        run_fractional(19.999, 1'b0, 65536, 0.0);
        run_fractional(20.0, 1'b1, 62500, 0.0);
        run_fractional(10.0, 1'b1, 62500, 0.0);
        run_fractional(13.3333, 1'b1, 62500, 0.0);
        run_fractional(10.0, 1'b0, 125000, 20.0);
        run_fractional(10.0, 1'b1, 125000, 20.0);

        run_integer(15.3, 15);
        run_integer(15.6, 16);
        run_integer(19.5, 20);
        run_integer(10.0, 10);

        run_saturation(6.2, 6);
        run_saturation(23.7, 24);
        run_saturation(4.0, 6);
        run_saturation(26.0, 24);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
