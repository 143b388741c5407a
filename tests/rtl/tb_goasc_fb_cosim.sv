// Self-checking testbench for the d_cosim wrapper and its modulus log.
`timescale 1ns/1ps
module tb_goasc_fb_cosim;

    localparam int          CYCLES = 5000;
    localparam logic [28:0] RATIO  = 29'd256691405;      // 15.3 in Q5.24
    localparam string       LOG    = "build/rtl/tests/tb_goasc_fb_cosim.modulus.log";

    logic [1:0] in;
    wire  [4:0] m;

    int     launched [CYCLES + 1];

    goasc_fb_cosim #(
        .RATIO    (RATIO),
        .SPREAD   (1'b1),
        .LOG_FILE (LOG)
    ) wrapper (
        .in (in),
        .m  (m)
    );

    `include "checks.svh"

    // CLOCK AND RESET
    // 20 ns fb_clk, reset released before the first rising edge
    initial begin
        in = 2'b00;
        #3 in[1] = 1'b1;
        #7;
        for (int k = 1; k <= CYCLES; k++) begin
            in[0] = 1'b1;
            #2 launched[k] = m;
            #8 in[0] = 1'b0;
            #10;
        end
    end

    // LOG READ-BACK
    initial begin
        int     handle, cycle, modulus, lines, order_ok, match_ok, fields;
        longint error_q24, worst;
        real    error;

        #(20 * CYCLES + 20);
        $fflush();
        handle = $fopen(LOG, "r");
        check(handle != 0, "log file opened");

        lines    = 0;
        order_ok = 1;
        match_ok = 1;
        worst    = 0;
        if (handle != 0) begin
            while (!$feof(handle)) begin
                fields = $fscanf(handle, "%d %d %d\n", cycle, modulus, error_q24);
                if (fields == 3) begin
                    lines++;
                    if (cycle != lines) order_ok = 0;
                    if (cycle <= CYCLES && modulus != launched[cycle]) match_ok = 0;
                    if (error_q24 > worst)  worst = error_q24;
                    if (-error_q24 > worst) worst = -error_q24;
                end
            end
            $fclose(handle);
        end

        // The first five launches are the rounded ratio, 0.3 below the
        // target each, so the sum may start 1.5 off on top of the
        // modulator's own bound of 2.
        error = real'(worst) / 16777216.0;
        check(lines == CYCLES, $sformatf("%0d log lines for %0d edges", lines, CYCLES));
        check(order_ok == 1, "cycle numbers count up from 1");
        check(match_ok == 1, "logged modulus equals the launched one");
        check(error < 3.5, $sformatf("largest running error %.3f VCO cycles", error));
        $display("cosim wrapper: %0d lines, largest running error %.3f VCO cycles", lines, error);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
