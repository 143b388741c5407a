// Self-checking testbench for band_search with a behavioural count source.
`timescale 1ns/1ps
module tb_band_search;

    localparam int  WIDTH  = 12;
    localparam real F_REF  = 0.05;      // GHz
    localparam real SCALE  = 16.0;      // counts per unit of ring frequency over reference

    logic             ref_clk = 1'b0;
    logic             rst_n   = 1'b0;
    logic             enable  = 1'b0;
    logic             start   = 1'b0;
    logic             table_mode = 1'b0;
    logic             lookup  = 1'b0;
    logic [WIDTH+3:0] target  = '0;     // four fraction bits
    logic             step_up = 1'b0, step_down = 1'b0, load = 1'b0;
    logic [5:0]       load_value = '0;
    logic [5:0]       band;
    logic             done, end_miss, no_clock, overflow;
    logic             table_valid, target_far;
    logic             count_start, count_short, count_abort;
    logic             count_busy    = 1'b0;
    logic             count_done    = 1'b0;
    logic             count_timeout = 1'b0;
    logic [WIDTH-1:0] count         = '0;

    real table_ghz [64];
    int  trials;
    int  short_trials;
    int  first_code;
    bit  dead_ring  = 1'b0;
    bit  runaway    = 1'b0;
    bit  finished;                  // done seen, sampled between edges

    band_search #(
        .WIDTH (WIDTH)
    ) dut (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .start         (start),
        .table_mode    (table_mode),
        .lookup        (lookup),
        .target        (target),
        .step_up       (step_up),
        .step_down     (step_down),
        .load          (load),
        .load_value    (load_value),
        .band          (band),
        .done          (done),
        .end_miss      (end_miss),
        .no_clock      (no_clock),
        .overflow      (overflow),
        .table_valid   (table_valid),
        .target_far    (target_far),
        .count_start   (count_start),
        .count_short   (count_short),
        .count_abort   (count_abort),
        .count_busy    (count_busy),
        .count_done    (count_done),
        .count_timeout (count_timeout),
        .count         (count)
    );

    always #10 ref_clk = ~ref_clk;

    `include "checks.svh"

    // COUNT SOURCE
    // A start is ignored while a window is busy, as in freq_counter. A window answers
    // 20 cycles after its start with 16 f_ring / f_ref of its code, rounded, or half
    // that for a short window. An aborted window answers stale_delay cycles after the
    // abort with stale_count, which no trial may take.
    int               answer_in;
    logic [WIDTH-1:0] answer_count;
    bit               answer_timeout;
    bit               aborted;
    int               stale_delay    = 40;
    logic [WIDTH-1:0] stale_count    = '0;
    int               ignored_starts = 0;   // starts given while busy
    int               stale_answers  = 0;

    always @(posedge ref_clk) begin
        real scale;
        count_done    <= 1'b0;
        count_timeout <= 1'b0;
        if (count_busy) begin
            if (count_start) ignored_starts++;
            if (count_abort && !aborted) begin
                aborted        = 1'b1;
                answer_in      = stale_delay;
                answer_count   = stale_count;
                answer_timeout = 1'b0;
            end
            if (answer_in == 0) begin
                count_busy    <= 1'b0;
                count_done    <= 1'b1;
                count         <= answer_count;
                count_timeout <= answer_timeout;
                stale_answers += aborted;
            end else begin
                answer_in--;
            end
        end else if (count_start) begin
            if (trials == 0) first_code = band;
            trials++;
            short_trials += count_short;
            scale = count_short ? SCALE / 2.0 : SCALE;
            count_busy     <= 1'b1;
            aborted        = 1'b0;
            answer_in      = 19;
            answer_count   = dead_ring ? '0 : runaway ? '1 : WIDTH'($rtoi(scale * table_ghz[band] / F_REF + 0.5));
            answer_timeout = dead_ring;
        end
    end

    // A ring of two halves: the lower from LOW rising by STEP a code, the upper
    // starting FOLD below code 31 and rising by UPPER_STEP.
    task automatic make_table(input real low, input real step, input real fold, input real upper_step);
        for (int c = 0; c < 32; c++)
            table_ghz[c] = low * ((1.0 + step) ** c);
        for (int c = 32; c < 64; c++)
            table_ghz[c] = table_ghz[31] * (1.0 - fold) * ((1.0 + upper_step) ** (c - 32));
    endtask

    // Negative ref_clk edges until done, at most limit of them
    task automatic wait_done(input int limit, output int cycles);
        finished = 1'b0;
        for (cycles = 0; cycles < limit && !finished; cycles++) begin
            @(negedge ref_clk);
            finished = done;
        end
    endtask

    task automatic search(input real ratio);
        int cycles;
        target = (WIDTH + 4)'($rtoi(ratio * SCALE * 16.0));
        trials = 0;
        @(negedge ref_clk);
        enable = 1'b1;
        start  = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        wait_done(2000, cycles);
        enable = 1'b0;
    endtask

    // A search on the table: no window counted, one cycle a trial
    task automatic table_search(input real ratio, output int cycles);
        target = (WIDTH + 4)'($rtoi(ratio * SCALE * 16.0));
        trials = 0;
        @(negedge ref_clk);
        enable = 1'b1;
        lookup = 1'b1;
        @(negedge ref_clk);
        lookup   = 1'b0;
        wait_done(2000, cycles);
        enable = 1'b0;
    endtask

    // Every code swept into the table, then the search on it
    task automatic table_fill(input real ratio);
        int cycles;
        target       = (WIDTH + 4)'($rtoi(ratio * SCALE * 16.0));
        trials       = 0;
        short_trials = 0;
        @(negedge ref_clk);
        enable     = 1'b1;
        table_mode = 1'b1;
        start      = 1'b1;
        @(negedge ref_clk);
        start    = 1'b0;
        wait_done(5000, cycles);
        enable     = 1'b0;
        table_mode = 1'b0;
    endtask

    // A search, or a sweep with the table, that restarts inside the window of its
    // trial number open_trial: enable falls for 5 cycles, as in the sequencer's
    // preset, and the aborted window answers after the new search has started.
    task automatic restart_inside(input real ratio, input bit with_table, input int open_trial);
        int cycles;
        target     = (WIDTH + 4)'($rtoi(ratio * SCALE * 16.0));
        trials     = 0;
        table_mode = with_table;
        @(negedge ref_clk);
        enable = 1'b1;
        start  = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        while (trials < open_trial) @(negedge ref_clk);
        repeat (8) @(negedge ref_clk);
        enable = 1'b0;
        repeat (5) @(negedge ref_clk);
        trials       = 0;
        short_trials = 0;
        enable       = 1'b1;
        start        = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        wait_done(with_table ? 5000 : 2000, cycles);
        enable     = 1'b0;
        table_mode = 1'b0;
    endtask

    // Every count of the table within two of the ring's own (the table keeps no zero LSBs)
    function automatic int wrong_table_counts();
        real difference;
        wrong_table_counts = 0;
        for (int code = 0; code < 64; code++) begin
            difference = real'(dut.counts[code]) * 2.0 ** dut.TABLE_SHIFT - SCALE * table_ghz[code] / F_REF;
            if (difference > 2.0 || difference < -2.0) wrong_table_counts++;
        end
    endfunction

    // The nearest code by count among the neighbours in the same half, and
    // an end miss only where no code in the table reaches the target.
    function automatic string judge(input real ratio, input real counts = 1.0);
        real   goal, error, other;
        int    low, high;
        bit    miss_expected, either;
        string problems;
        goal = ratio * F_REF;
        miss_expected = goal < table_ghz[0] || goal > table_ghz[63];
        // Within one count of an end code either answer is right
        either = (goal - table_ghz[0]) ** 2 < (counts * F_REF / SCALE) ** 2
              || (goal - table_ghz[63]) ** 2 < (counts * F_REF / SCALE) ** 2;
        problems = "";
        if (trials > 0 && first_code != 32) problems = {problems, " first trial not at 32"};
        if (trials > 7)                     problems = {problems, $sformatf(" %0d trials", trials)};
        if (either)
            miss_expected = end_miss;
        if (end_miss != miss_expected)
            problems = {problems, $sformatf(" end_miss %0b", end_miss)};
        if (miss_expected) begin
            if (band != (goal < table_ghz[0] ? 6'd0 : 6'd63))
                problems = {problems, $sformatf(" end code %0d", band)};
        end else begin
            error = table_ghz[band] - goal;
            if (error < 0.0) error = -error;
            low  = band[4:0] == 5'd0  ? band : band - 1;
            high = band[4:0] == 5'd31 ? band : band + 1;
            for (int c = low; c <= high; c++) begin
                other = table_ghz[c] - goal;
                if (other < 0.0) other = -other;
                if (other < error - counts * F_REF / SCALE)
                    problems = {problems, $sformatf(" code %0d nearer than %0d", c, band)};
            end
        end
        return problems;
    endfunction

    task automatic sweep(input string corner);
        string problems;
        int    searched, wrong, ends;
        searched = 0;
        wrong    = 0;
        ends     = 0;
        for (real ratio = 5.5; ratio <= 34.0; ratio += 0.23) begin
            search(ratio);
            problems = judge(ratio);
            searched++;
            ends += end_miss;
            if (problems != "") begin
                wrong++;
                $display("%s ratio %.3f band %0d:%s", corner, ratio, band, problems);
            end
        end
        check(wrong == 0 && ends > 0, $sformatf("%s: %0d of %0d searches wrong", corner, wrong, searched));
        $display("%s: %0d searches, %0d at an end code that misses, %0d wrong", corner, searched, ends, wrong);
    endtask

    // TABLE
    // The sweep's windows are half as long, so a count of the table is worth two
    // of a live trial and the nearest code is judged within two counts.
    task automatic table_check(input string corner);
        string problems;
        int    searched, wrong, slow, far_wrong, cycles, longest;
        logic [5:0] live_band;
        search(15.0);
        live_band = band;
        table_fill(15.0);
        check(finished && table_valid && trials == 64 && short_trials == 64,
              $sformatf("%s: sweep of %0d windows, %0d short, table valid %b", corner, trials, short_trials, table_valid));
        check(band == live_band, $sformatf("%s: table search at 15.0 on %0d, live search on %0d", corner, band, live_band));
        searched  = 0;
        wrong     = 0;
        slow      = 0;
        far_wrong = 0;
        longest   = 0;
        for (real ratio = 5.5; ratio <= 34.0; ratio += 0.23) begin
            table_search(ratio, cycles);
            problems = judge(ratio, 2.0);
            searched++;
            if (cycles > longest) longest = cycles;
            if (trials != 0 || cycles > 20) slow++;
            if (problems != "") begin
                wrong++;
                $display("%s table ratio %.3f band %0d:%s", corner, ratio, band, problems);
            end

            // Reach of the band just found
            if (!end_miss) begin
                target = (WIDTH + 4)'($rtoi(ratio * 1.05 * SCALE * 16.0));
                #1 if (target_far) far_wrong++;
                target = (WIDTH + 4)'($rtoi(table_ghz[band] / F_REF * 1.16 * SCALE * 16.0));
                #1 if (!target_far) far_wrong++;
                target = (WIDTH + 4)'($rtoi(table_ghz[band] / F_REF * 0.86 * SCALE * 16.0));
                #1 if (!target_far) far_wrong++;
            end
        end
        check(wrong == 0 && slow == 0, $sformatf("%s: %0d of %0d table searches wrong, %0d counted a window or took over 20 cycles",
                                                 corner, wrong, searched, slow));
        check(far_wrong == 0, $sformatf("%s: %0d wrong reach decisions", corner, far_wrong));
        $display("%s: %0d table searches, longest %0d cycles, %0d wrong", corner, searched, longest, wrong);
    endtask

    initial begin
        #35 rst_n = 1'b1;

        // TYPICAL, SLOW AND FAST TABLES
        make_table(0.35, 0.035, 0.15, 0.020);
        sweep("3.5 % steps, 15 % fold");
        table_check("3.5 % steps, 15 % fold");
        make_table(0.30, 0.045, 0.19, 0.025);
        sweep("4.5 % steps, 19 % fold");
        table_check("4.5 % steps, 19 % fold");
        make_table(0.42, 0.030, 0.10, 0.015);
        sweep("3 % steps, 10 % fold");
        table_check("3 % steps, 10 % fold");

        // BETWEEN TWO BANDS
        // Codes 20 and 21 at 0.95 and 1.0 GHz: 0.962 GHz is nearer 20, 0.990 nearer 21.
        make_table(0.95 / (1.05 ** 20), 0.05, 0.15, 0.02);
        search(0.962 / F_REF);
        check(band == 6'd20 && !end_miss, $sformatf("0.962 GHz between codes 20 and 21 ends on %0d", band));
        search(0.990 / F_REF);
        check(band == 6'd21 && !end_miss, $sformatf("0.990 GHz between codes 20 and 21 ends on %0d", band));

        // RING STOPPED OR RUNNING AWAY
        dead_ring = 1'b1;
        search(15.0);
        check(finished && no_clock && !overflow, "no answer from fb_clk gives no_clock");
        dead_ring = 1'b0;
        runaway   = 1'b1;
        search(15.0);
        check(finished && overflow && !no_clock, "saturated count gives overflow");
        runaway = 1'b0;

        // ABORT
        @(negedge ref_clk);
        enable = 1'b1;
        start  = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        repeat (30) @(negedge ref_clk);
        enable = 1'b0;
        repeat (60) @(negedge ref_clk);
        check(!done && !count_start, "a search stops when enable drops");

        check(count_abort, "enable low aborts the counter");

        // RESTART INSIDE A WINDOW
        // The aborted window of code 56 (or of a sweep code) answers with a count
        // that would send the half trial to the lower half; a search may take only
        // the answers to the windows that it started itself.
        make_table(0.35, 0.035, 0.15, 0.020);
        search(18.0);
        begin
            logic [5:0] clean_band;
            clean_band = band;
            stale_count = WIDTH'(4000);
            for (int delay = 2; delay <= 62; delay += 20) begin
                stale_delay    = delay;
                ignored_starts = 0;
                stale_answers  = 0;
                restart_inside(18.0, 1'b0, 3);
                check(finished && band == clean_band && !end_miss && first_code == 32 && trials <= 7,
                      $sformatf("restart in the third trial, answer %0d cycles late: band %0d against %0d, first trial at %0d, %0d trials",
                                delay, band, clean_band, first_code, trials));
                check(ignored_starts == 0 && stale_answers == 1,
                      $sformatf("restart in the third trial: %0d starts while busy, %0d stale answers", ignored_starts, stale_answers));
            end
            stale_delay    = 50;
            ignored_starts = 0;
            restart_inside(18.0, 1'b1, 22);
            check(finished && table_valid && trials == 64 && short_trials == 64 && first_code == 0,
                  $sformatf("sweep restarted at code 21: %0d windows, %0d short, first at %0d", trials, short_trials, first_code));
            check(wrong_table_counts() == 0 && ignored_starts == 0 && band == clean_band,
                  $sformatf("sweep restarted at code 21: %0d table counts off, %0d starts while busy, band %0d against %0d",
                            wrong_table_counts(), ignored_starts, band, clean_band));
            stale_delay = 40;
        end

        // STEPS AND LOAD
        @(negedge ref_clk);
        load_value = 6'd63;
        load       = 1'b1;
        @(negedge ref_clk);
        load    = 1'b0;
        step_up = 1'b1;
        @(negedge ref_clk);
        step_up = 1'b0;
        check(band == 6'd63, "step up stops at 63");
        load_value = 6'd0;
        load       = 1'b1;
        @(negedge ref_clk);
        load      = 1'b0;
        step_down = 1'b1;
        @(negedge ref_clk);
        step_down = 1'b0;
        check(band == 6'd0, "step down stops at 0");
        step_up = 1'b1;
        @(negedge ref_clk);
        step_up = 1'b0;
        check(band == 6'd1, "step up from 0");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
