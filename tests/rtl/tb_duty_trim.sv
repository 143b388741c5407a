// Self-checking testbench for duty_trim with a behavioural duty sensor.
`timescale 1ns/1ps
module tb_duty_trim;

    localparam int WAIT = 4;

    logic       ref_clk    = 1'b0;
    logic       rst_n      = 1'b0;
    logic       enable     = 1'b0;
    logic       start      = 1'b0;
    logic       duty_high  = 1'b0;
    logic       load       = 1'b0;
    logic [3:0] load_value = '0;
    logic [3:0] trim;
    logic       running, done;

    real duty_of [16];
    real threshold = 50.0;          // the sensor's decision, %
    int  done_pulses;

    duty_trim #(
        .WAIT (WAIT)
    ) dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .start      (start),
        .duty_high  (duty_high),
        .load       (load),
        .load_value (load_value),
        .trim       (trim),
        .running    (running),
        .done       (done)
    );

    `include "checks.svh"

    always #10 ref_clk = ~ref_clk;

    // The sensor decides once a reference cycle on the code in force.
    always @(posedge ref_clk)
        duty_high <= duty_of[trim] > threshold;

    always @(posedge ref_clk)
        if (done)
            done_pulses++;

    // TABLES
    task automatic even_table(input real first, input real step);
        for (int code = 0; code < 16; code++)
            duty_of[code] = first + step * code;
    endtask

    // a tt table of the model (duty_trim row)
    real typical [16] = '{44.9201, 45.5585, 46.1970, 46.8354, 47.4456, 48.0558, 48.6660, 49.3391,
                          50.0123, 50.6854, 51.2950, 51.9045, 52.5141, 53.1534, 53.7926, 54.4319};

    task automatic typical_table();
        for (int code = 0; code < 16; code++)
            duty_of[code] = typical[code];
    endtask

    // largest code whose duty lies below the decision, or 0
    function automatic int expected_code();
        int code = 0;
        for (int k = 0; k < 16; k++)
            if (duty_of[k] <= threshold)
                code = k;
        return code;
    endfunction

    task automatic trim_once(output int cycles);
        done_pulses = 0;
        @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        cycles = 1;
        while (running && cycles < 200) begin
            @(negedge ref_clk);
            cycles++;
        end
        repeat (3) @(negedge ref_clk);
    endtask

    initial begin
        int cycles;
        int code;

        repeat (2) @(negedge ref_clk);
        check(trim == 4'd8, "reset code 8");
        rst_n  = 1'b1;
        enable = 1'b1;

        // SEARCH FROM EVERY DECISION POINT
        // code k is the first above the decision, so the search ends on k - 1
        for (int k = 0; k <= 16; k++) begin
            even_table(40.0, 1.0);
            threshold = 40.5 + k - 1.0;
            trim_once(cycles);
            code = k == 0 ? 0 : k - 1;
            check(trim == 4'(code), $sformatf("decision below code %0d: trim %0d, %0d expected", k, trim, code));
            check(!running && done_pulses == 1, $sformatf("decision below code %0d: one done pulse, %0d seen", k, done_pulses));
            check(cycles <= 4 * (WAIT + 1) + 2, $sformatf("decision below code %0d: %0d cycles", k, cycles));
        end

        // NEAREST CODE WITH THE SENSOR'S OFFSET
        // With the decision half a step above 50 %, the largest code below it is the nearest.
        typical_table();
        threshold = 50.0;
        trim_once(cycles);
        check(trim == 4'd7, $sformatf("tt table, decision at 50 %%: trim %0d, 7 expected", trim));
        threshold = 50.4;
        trim_once(cycles);
        check(trim == 4'd8, $sformatf("tt table, decision at 50.4 %%: trim %0d, 8 expected", trim));
        for (int shift = -20; shift <= 20; shift++) begin
            real best;
            int  nearest;
            even_table(45.05 + 0.1 * shift, 0.8);
            threshold = 50.4;
            trim_once(cycles);
            nearest = 0;
            best    = 100.0;
            for (int k = 0; k < 16; k++)
                if (duty_of[k] - 50.0 < best && 50.0 - duty_of[k] < best) begin
                    best    = duty_of[k] > 50.0 ? duty_of[k] - 50.0 : 50.0 - duty_of[k];
                    nearest = k;
                end
            check(trim == 4'(nearest), $sformatf("0.8 %% steps from %.2f %%: trim %0d, nearest %0d", duty_of[0], trim, nearest));
            check(trim == 4'(expected_code()), $sformatf("0.8 %% steps from %.2f %%: trim %0d, largest below %0d", duty_of[0], trim, expected_code()));
        end

        // ABORT AND LOAD
        even_table(40.0, 1.0);
        threshold   = 50.0;
        done_pulses = 0;
        @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        repeat (WAIT + 3) @(negedge ref_clk);
        enable = 1'b0;
        @(negedge ref_clk);
        check(!running, "enable low stops a search");
        repeat (3 * WAIT) @(negedge ref_clk);
        check(done_pulses == 0, "no done pulse after an abort");
        load_value = 4'd3;
        load       = 1'b1;
        @(negedge ref_clk);
        load = 1'b0;
        check(trim == 4'd3, "load in idle sets the code");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
