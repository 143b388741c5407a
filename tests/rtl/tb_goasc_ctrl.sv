// Self-checking testbench for goasc_ctrl around an idealised loop.
`timescale 1ns/1ps
module tb_goasc_ctrl;

    localparam real ONE   = 16777216.0;
    localparam real F_REF = 0.05;           // GHz
    localparam real KVCO  = 0.3;            // 1/V, relative to the band frequency
    localparam real SLOPE = 0.0085 / 625.0; // triangle, ratio units per fb_clk cycle per unit ratio

    // ADDRESSES
    localparam logic [2:0] RATIO  = 3'd0;
    localparam logic [2:0] CTRL   = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] BAND   = 3'd3;
    localparam logic [2:0] TRIM   = 3'd4;

    logic        ref_clk    = 1'b0;
    logic        fb_clk     = 1'b0;
    logic        rst_n      = 1'b1;
    logic        test_mode  = 1'b0;
    logic        reg_we     = 1'b0;
    logic [2:0]  reg_addr   = 3'd0;
    logic [31:0] reg_wdata  = '0;
    logic        vctrl_low  = 1'b0;
    logic        vctrl_high = 1'b0;
    logic        duty_high  = 1'b0;

    logic [31:0] reg_rdata;
    logic        bias_en, preset_en, cp_en, ring_en, clk_en, locked;
    logic [5:0]  band;
    logic [3:0]  trim;
    logic [4:0]  m;

    // LOOP MODEL STATE
    real vctrl       = 0.0;
    real ring_scale  = 1.0;     // process and temperature on every band
    real duty_offset = -3.7;    // percent, untrimmed duty less 50
    bit  ref_running = 1'b1;
    bit  phase_locked;
    int  gated_while_open = 0;  // clk_en high with the loop not closed
    int  pump_in_preset   = 0;
    int  band_windows     = 0;  // windows counted by the band search
    int  starts_lost      = 0;  // search counter started while still busy

    goasc_ctrl dut (
        .ref_clk    (ref_clk),
        .fb_clk     (fb_clk),
        .rst_n      (rst_n),
        .test_mode  (test_mode),
        .reg_we     (reg_we),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .bias_en    (bias_en),
        .preset_en  (preset_en),
        .cp_en      (cp_en),
        .ring_en    (ring_en),
        .clk_en     (clk_en),
        .band       (band),
        .trim       (trim),
        .m          (m),
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .duty_high  (duty_high),
        .locked     (locked)
    );

    `include "checks.svh"

    // BAND TABLE
    // Lower half 0.40 GHz rising 4 % a code, upper half starting 15 % below code 31
    // and rising 2 % a code, both at the preset voltage.
    function automatic real band_ghz(input int code);
        if (code < 32)
            return 0.40 * (1.04 ** code);
        return 0.85 * 0.40 * (1.04 ** 31) * (1.02 ** (code - 32));
    endfunction

    function automatic real ring_ghz(input int code, input real v);
        return ring_scale * band_ghz(code) * (1.0 + KVCO * (v - 0.6));
    endfunction

    function automatic real ratio_in_force();
        return real'(dut.ratio_fb) / ONE;
    endfunction

    function automatic real vctrl_needed();
        return 0.6 + (ratio_in_force() * F_REF / (ring_scale * band_ghz(band)) - 1.0) / KVCO;
    endfunction

    // REFERENCE
    always begin
        #10;
        if (ref_running)
            ref_clk = ~ref_clk;
    end

    // FILTER AND FLAGS
    // vctrl slews at 1 mV a reference cycle toward the point where the ring
    // runs at the ratio, and is phase locked within 0.5 mV of it.
    always @(posedge ref_clk) begin
        real need;
        need = vctrl_needed();
        if (preset_en) begin
            vctrl = 0.6;
        end else if (cp_en) begin
            if (need > 1.15) need = 1.15;
            if (need < 0.05) need = 0.05;
            if (vctrl < need - 0.001)      vctrl = vctrl + 0.001;
            else if (vctrl > need + 0.001) vctrl = vctrl - 0.001;
            else                           vctrl = need;
        end
        phase_locked = cp_en && vctrl == vctrl_needed();
        vctrl_low  <= vctrl < 0.4;
        vctrl_high <= vctrl > 0.8;
        duty_high  <= duty_offset + 1.2 * (real'(trim) - 8.0) > 0.0;
        if (clk_en && (!cp_en || preset_en)) gated_while_open++;
        if (cp_en && preset_en) pump_in_preset++;
        if (dut.search_count_start) band_windows++;
        if (dut.search_count_start && dut.search_count_busy) starts_lost++;
    end

    // DIVIDER OUTPUT
    // In lock fb_clk follows the reference 0.2 ns late; otherwise it runs at the
    // ring's own frequency divided by the modulus.
    always begin
        real period;
        if (ring_en !== 1'b1 || $isunknown(m)) begin
            fb_clk = 1'b0;
            @(ref_clk);
        end else if (phase_locked && ref_running) begin
            // A reference that stops here must not stop the divider too
            fork
                @(posedge ref_clk);
                #25;
            join_any
            disable fork;
            #0.2 fb_clk = 1'b1;
            #10  fb_clk = 1'b0;
        end else begin
            period = real'(m) / ring_ghz(band, vctrl);
            fb_clk = 1'b1;
            #(period / 2.0) fb_clk = 1'b0;
            #(period / 2.0);
        end
    end

    // REGISTER ACCESS
    task automatic write(input logic [2:0] address, input logic [31:0] value);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = value;
        @(negedge ref_clk);
        reg_we   = 1'b0;
        reg_addr = RATIO;
    endtask

    task automatic read(input logic [2:0] address, output logic [31:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        value    = reg_rdata;
        reg_addr = RATIO;
    endtask

    function automatic logic [31:0] q24(input real value);
        return 32'($rtoi(value * ONE + 0.5));
    endfunction

    task automatic restart_at(input real value);
        write(CTRL, 32'h0);
        write(RATIO, q24(value));
        write(CTRL, 32'h3);
    endtask

    task automatic wait_locked(input int limit, output int cycles);
        cycles = 0;
        while (!locked && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    // The chosen band must be the nearest at the preset, within one count.
    function automatic bit nearest(input int code, input real ratio);
        real target, error, other;
        int  low, high;
        target = ratio * F_REF;
        error  = (ring_scale * band_ghz(code) - target) / target;
        if (error < 0.0) error = -error;
        low  = (code == 0 || code == 32) ? code : code - 1;
        high = (code == 31 || code == 63) ? code : code + 1;
        for (int c = low; c <= high; c++) begin
            other = (ring_scale * band_ghz(c) - target) / target;
            if (other < 0.0) other = -other;
            if (other < error - 1.0 / (16.0 * ratio)) return 1'b0;
        end
        return 1'b1;
    endfunction

    // START-UP
    task automatic run_start_up();
        realtime bias_time, preset_time, pump_time, gate_time, lock_time;
        int      cycles;
        logic [31:0] status;

        rst_n = 1'b0;
        #50 rst_n = 1'b1;
        write(RATIO, q24(20.0));
        write(CTRL, 32'h3);
        bias_time = $realtime;
        wait (preset_en);
        preset_time = $realtime;
        wait (cp_en);
        pump_time = $realtime;
        check(!preset_en, "preset released when the pump starts");
        wait (clk_en);
        gate_time = $realtime;
        check(!locked, "gate opens with locked still low (trim after lock)");
        wait_locked(100000, cycles);
        lock_time = $realtime;
        check(locked, "start-up reaches lock");
        check(preset_time - bias_time >= 2000.0, $sformatf("bias wait %.0f ns", preset_time - bias_time));
        check(lock_time - gate_time >= 4 * 16 * 20.0, "duty trim runs between gate and lock");
        check(trim == 4'd11, $sformatf("trim code %0d, expected 11", trim));
        check(nearest(band, 20.0), $sformatf("band %0d nearest at 20.0", band));
        check(vctrl > 0.4 && vctrl < 0.8, $sformatf("vctrl %.3f V in the window", vctrl));
        read(STATUS, status);
        check(status[7:0] == 8'h01, $sformatf("STATUS %02h in lock", status[7:0]));
        $display("start-up: bias %.2f us, search %.2f us, lock %.2f us, band %0d, trim %0d, vctrl %.3f V",
                 (preset_time - bias_time) / 1000.0, (pump_time - preset_time) / 1000.0,
                 (lock_time - bias_time) / 1000.0, band, trim, vctrl);
    endtask

    // RAMP IN LOCK
    task automatic run_ramp(input real value, input bit stays);
        real     start, previous, now, worst;
        int      cycles, unlocked, held_off;
        bit      moving;
        realtime begin_time;
        start      = ratio_in_force();
        begin_time = $realtime;
        write(RATIO, q24(value));
        previous = start;
        worst    = 0.0;
        unlocked = 0;
        held_off = 0;
        moving   = 1'b0;
        for (cycles = 0; cycles < 200000; cycles++) begin
            @(posedge fb_clk);
            #0.1 now = ratio_in_force();
            if (now != previous && locked) begin
                moving = 1'b1;
                if (dut.feedback.triangle.phase != 11'd0) held_off++;
                if ((now - previous) / previous > worst)  worst = (now - previous) / previous;
                if ((previous - now) / previous > worst)  worst = (previous - now) / previous;
            end
            if (!locked) unlocked++;
            previous = now;
            if (now == real'(q24(value)) / ONE && !dut.ramping) break;
        end
        check(worst <= SLOPE, $sformatf("ramp to %.3f, largest step %.3g of the ratio against %.3g",
                                          value, worst, SLOPE));
        check(moving && held_off == 0, $sformatf("ramp to %.3f with the triangle held at its top", value));
        check(ratio_in_force() == real'(q24(value)) / ONE, $sformatf("ramp reaches %.3f", value));
        if (stays)
            check(unlocked == 0, $sformatf("locked stays high through the ramp to %.3f", value));
        else
            check(unlocked > 0, $sformatf("ramp to %.3f leaves the band and gates the output", value));
        wait_locked(100000, cycles);
        check(locked && nearest(band, value), $sformatf("lock at %.3f on band %0d", value, band));
        $display("ramp %.3f to %.3f: %.1f us, band %0d, vctrl %.3f V",
                 start, value, ($realtime - begin_time) / 1000.0, band, vctrl);
    endtask

    // DRIFT
    // The ring drifts 0.05 % a microsecond, slow enough for the loop to track.
    task automatic drift_to(input real scale, input int expected, input bit rising);
        int start_band, cycles;
        start_band = band;
        for (cycles = 0; cycles < 20000 && band == start_band; cycles++) begin
            @(posedge ref_clk);
            if (rising && ring_scale < scale)  ring_scale = ring_scale + 1.0e-5;
            if (!rising && ring_scale > scale) ring_scale = ring_scale - 1.0e-5;
        end
        check(band == expected, $sformatf("drift steps band %0d to %0d, expected %0d",
                                          start_band, band, expected));
        #1 check(!clk_en && !locked, "output gated during the drift step");
        wait_locked(100000, cycles);
        check(locked && vctrl > 0.4 && vctrl < 0.8,
              $sformatf("relocked after the drift step, vctrl %.3f V", vctrl));
    endtask

    task automatic run_drift();
        int          start_band;
        logic [31:0] first, second;
        start_band = band;
        drift_to(1.10, start_band - 1, 1'b1);
        read(STATUS, first);
        read(STATUS, second);
        check(first[4] && !second[4], "drift_step reads once and clears");
        drift_to(0.97, start_band, 1'b0);
        $display("drift: band %0d down at ring scale %.4f and back, vctrl %.3f V",
                 start_band, ring_scale, vctrl);
        ring_scale = 1.0;
    endtask

    // FAST DRIFT
    // The ring slows 0.5 % a microsecond, a band in about 8 us, which is less than a
    // step and four lock windows. After the first step the band must step again on
    // the held flag without waiting for lock, and lock once the drift stops.
    task automatic run_fast_drift();
        int         cycles, early_steps, steps;
        bit         lock_seen;
        logic [5:0] start_band, last_band;
        start_band  = band;
        last_band   = band;
        lock_seen   = 1'b1;
        early_steps = 0;
        steps       = 0;
        for (cycles = 0; cycles < 40000 && ring_scale > 0.88; cycles++) begin
            @(posedge ref_clk);
            ring_scale = ring_scale - 1.0e-4;
            if (band != last_band) begin
                steps++;
                if (!lock_seen) early_steps++;
                lock_seen = 1'b0;
                last_band = band;
            end
            if (dut.in_lock) lock_seen = 1'b1;
        end
        wait_locked(100000, cycles);
        check(early_steps > 0 && locked && band > start_band + 6'd1 && vctrl > 0.4 && vctrl < 0.8,
              $sformatf("fast drift: band %0d to %0d in %0d steps, %0d before lock, vctrl %.3f V",
                        start_band, band, steps, early_steps, vctrl));
        $display("fast drift: band %0d to %0d in %0d steps, %0d of them before lock, relocked %.1f us after the drift",
                 start_band, band, steps, early_steps, cycles * 0.02);
        ring_scale = 1.0;
        restart_at(20.0);
        wait_locked(100000, cycles);
    endtask

    // STOPPED REFERENCE
    task automatic run_reference_stop();
        int          fb_cycles, cycles;
        logic [31:0] status;
        @(posedge ref_clk);
        #5 ref_running = 1'b0;
        fb_cycles = 0;
        while ((clk_en || locked || cp_en) && fb_cycles < 50) begin
            @(posedge fb_clk);
            fb_cycles++;
        end
        check(fb_cycles <= 8, $sformatf("stopped reference gates the output in %0d fb_clk cycles", fb_cycles));
        repeat (200) @(posedge fb_clk);
        check(!clk_en && !locked && !cp_en, "outputs stay low while the reference is absent");
        ref_running = 1'b1;
        repeat (5) @(posedge ref_clk);
        read(STATUS, status);
        check(status[7] && !status[0], "STATUS.ref_lost after the reference returns");
        wait_locked(100000, cycles);
        check(locked, "recalibrated and locked after the reference returns");
        $display("stopped reference: gated after %0d fb_clk cycles, relocked", fb_cycles);
    endtask

    // REFUSED WRITES
    task automatic run_refused();
        logic [31:0] status, value;
        write(RATIO, q24(25.0));
        read(STATUS, status);
        read(RATIO, value);
        check(status[5] && value == q24(20.0), "RATIO 25.0 refused, ratio kept");
        check(locked, "refused write leaves lock alone");
        write(BAND, 32'd5);
        read(STATUS, status);
        check(status[5] && band != 6'd5, "BAND write refused outside test mode");
        write(RATIO, q24(20.0));
        read(STATUS, status);
        check(!status[5], "an accepted write clears write_refused");
    endtask

    // CALIBRATION THAT CANNOT SUCCEED
    task automatic run_failure();
        int          cycles, opened;
        logic [31:0] status;
        ring_scale = 0.40;
        restart_at(20.0);
        opened = 0;
        for (cycles = 0; cycles < 300000 && !dut.cal_failed; cycles++) begin
            @(posedge ref_clk);
            if (clk_en || locked) opened++;
        end
        read(STATUS, status);
        check(status[2] && !status[0], "calibration failed at a ring 60 % slow");
        check(opened == 0, "gate never opened during the failed calibration");
        check(!cp_en && !clk_en && band == 6'd63, "failure leaves the loop open at code 63");
        ring_scale = 1.0;
        write(RATIO, q24(10.0));
        wait_locked(200000, cycles);
        check(locked && nearest(band, 10.0), $sformatf("command after failure locks at 10.0 on band %0d", band));
    endtask

    // END CODE ACCEPTED IN CLOSED LOOP
    task automatic run_end_code();
        int          cycles;
        logic [31:0] status;
        ring_scale = 0.43;
        restart_at(19.0);
        wait_locked(300000, cycles);
        read(STATUS, status);
        check(locked && band == 6'd63 && !status[2],
              $sformatf("code 63 slow at the preset accepted in closed loop, vctrl %.3f V", vctrl));

        // The ring slows until vctrl passes the upper tap: no step can cure it
        begin
            int   gate_changes;
            logic gate_last;
            gate_changes = 0;
            gate_last    = clk_en;
            for (cycles = 0; cycles < 5000; cycles++) begin
                @(posedge ref_clk);
                if (ring_scale > 0.41) ring_scale = ring_scale - 1.0e-5;
                if (clk_en != gate_last) gate_changes++;
                gate_last = clk_en;
            end
            read(STATUS, status);
            check(status[6] && locked && gate_changes == 0 && band == 6'd63,
                  $sformatf("flag at code 63 sets end_flag with the output on, vctrl %.3f V, %0d gate changes",
                            vctrl, gate_changes));
        end
        ring_scale = 1.0;
        write(CTRL, 32'h3);
        wait_locked(200000, cycles);
    endtask

    // DRIFT ACROSS THE FOLD
    // The ring slows 0.25 % a microsecond from code 23 until the steps reach 31,
    // where the next step would cross the fold and the search reruns instead.
    task automatic run_fold();
        int cycles, highest;
        bit stepped_across;
        restart_at(20.0);
        wait_locked(100000, cycles);
        highest        = band;
        stepped_across = 1'b0;
        for (cycles = 0; cycles < 30000 && !dut.search_running; cycles++) begin
            @(posedge ref_clk);
            if (ring_scale > 0.65) ring_scale = ring_scale - 5.0e-5;
            if (band > highest && band < 32) highest = band;
            if (band == 6'd32 && !dut.search_running) stepped_across = 1'b1;
        end
        check(dut.search_running && highest == 31 && !stepped_across,
              $sformatf("steps up to %0d, then a search instead of a step across the fold", highest));
        wait_locked(100000, cycles);
        check(locked && band >= 6'd32, $sformatf("lock in the upper half on band %0d", band));
        $display("fold: drift steps up to code %0d, then a search and lock on band %0d", highest, band);
        ring_scale = 1.0;
        restart_at(20.0);
        wait_locked(100000, cycles);
    endtask

    // RELOCK FROM 0.5 TO 1.0 GHZ
    task automatic run_relock();
        int      cycles;
        realtime begin_time;
        restart_at(10.0);
        wait_locked(100000, cycles);
        begin_time = $realtime;
        write(RATIO, q24(20.0));
        @(negedge locked);
        wait_locked(200000, cycles);
        check(locked && nearest(band, 20.0), $sformatf("relock at 20.0 on band %0d", band));
        $display("relock 10.0 to 20.0: %.1f us from the write to locked", ($realtime - begin_time) / 1000.0);
    endtask

    // COMMAND OUTSIDE LOCK
    task automatic run_command_in_search();
        int cycles;
        write(CTRL, 32'h3);
        wait (dut.search_running);
        repeat (600) @(posedge ref_clk);
        write(RATIO, q24(12.0));
        for (cycles = 0; cycles < 200 && band != 6'd32; cycles++)
            @(posedge ref_clk);
        check(band == 6'd32 && preset_en, "write during search restarts at code 32");
        wait_locked(200000, cycles);
        check(locked && nearest(band, 12.0) && ratio_in_force() == real'(q24(12.0)) / ONE,
              $sformatf("lock at 12.0 on band %0d after the restart", band));
    endtask

    // COMMAND INSIDE A TRIAL
    // With the ring 25 % slow, 19.0 lies in the upper half and the third trial runs
    // at code 40, which reads fast for 19.0. The command lands 190 cycles into that
    // window, so a restarted search that took the window's count would choose the
    // lower half.
    task automatic run_command_in_trial();
        int cycles;
        ring_scale = 0.75;
        restart_at(20.0);
        wait (dut.search_running);
        while (!(band == 6'd40 && dut.search_count_start)) @(posedge ref_clk);
        repeat (190) @(posedge ref_clk);
        write(RATIO, q24(19.0));
        wait_locked(200000, cycles);
        check(locked && band >= 6'd32 && nearest(band, 19.0),
              $sformatf("command inside the trial at code 40: lock at 19.0 on band %0d", band));
        $display("command inside a trial: lock at 19.0 on band %0d", band);
        ring_scale = 1.0;
        restart_at(20.0);
        wait_locked(100000, cycles);
    endtask

    // Table counts more than two off 16 f / f_ref at the preset
    function automatic int table_counts_off();
        real difference;
        table_counts_off = 0;
        for (int code = 0; code < 64; code++) begin
            difference = real'(dut.search.counts[code]) * 2.0 ** dut.search.TABLE_SHIFT - 16.0 * ring_scale * band_ghz(code) / F_REF;
            if (difference > 2.0 || difference < -2.0) table_counts_off++;
        end
    endfunction

    // COMMAND DURING THE TABLE SWEEP
    // A CTRL write 40 cycles into the window of code 20 restarts the sweep, and code 0
    // must then be counted in a window of its own.
    task automatic run_command_in_sweep();
        int cycles, wrong_counts;
        write(CTRL, 32'h0);
        write(RATIO, q24(12.0));
        write(CTRL, 32'hB);
        wait (dut.search_running);
        while (!(band == 6'd20 && dut.search_count_start)) @(posedge ref_clk);
        repeat (40) @(posedge ref_clk);
        write(CTRL, 32'hB);
        wait_locked(400000, cycles);
        wrong_counts = table_counts_off();
        check(locked && dut.table_valid && nearest(band, 12.0) && wrong_counts == 0,
              $sformatf("sweep restarted at code 20: lock at 12.0 on band %0d, %0d table counts off", band, wrong_counts));
        write(CTRL, 32'h3);
        wait_locked(100000, cycles);
    endtask

    // TABLE OF BAND COUNTS
    // Calibration sweeps every code into the table, a command far from the band takes
    // its band from the table with the output gated, and a near one is still ramped.
    task automatic run_table();
        int          cycles, wrong_counts, gate_opened, live_windows, windows_before;
        logic        trimmed;
        realtime     begin_time, calibration_time, relock_time;
        logic [31:0] value;
        write(CTRL, 32'h0);
        write(RATIO, q24(10.0));
        begin_time = $realtime;
        write(CTRL, 32'hB);
        wait_locked(400000, cycles);
        calibration_time = $realtime - begin_time;
        read(CTRL, value);
        check(value == 32'hB, $sformatf("CTRL reads %0h with the table bit", value));
        check(locked && dut.table_valid && nearest(band, 10.0),
              $sformatf("calibration with the table locks at 10.0 on band %0d", band));

        wrong_counts = table_counts_off();
        check(wrong_counts == 0, $sformatf("%0d table counts off", wrong_counts));

        // Command from 0.5 to 1.0 GHz
        begin_time = $realtime;
        write(RATIO, q24(20.0));
        @(negedge locked);
        gate_opened  = 0;
        live_windows = 0;
        // The gate opens for the trim, and locked follows one cycle after the trim ends.
        trimmed = 1'b0;
        for (cycles = 0; cycles < 1000 && !locked; cycles++) begin
            @(posedge ref_clk);
            if (clk_en && !locked && !dut.trim_enable && !trimmed) gate_opened++;
            trimmed = dut.trim_enable;
            if (dut.search_count_start) live_windows++;
        end
        relock_time = $realtime - begin_time;
        check(locked && nearest(band, 20.0) && relock_time < 5000.0,
              $sformatf("relock from the table at 20.0 on band %0d in %.2f us", band, relock_time / 1000.0));
        check(gate_opened == 0 && live_windows == 0,
              $sformatf("relock from the table: gate open %0d cycles outside the trim before lock, %0d band windows counted",
                        gate_opened, live_windows));
        $display("table: calibration %.1f us, relock 10.0 to 20.0 in %.2f us on band %0d",
                 calibration_time / 1000.0, relock_time / 1000.0, band);

        // A stale table: the ring slows 8 % during the preset, so the band from the
        // table locks only outside the vwin thresholds and a drift step must follow
        begin
            int   outside;
            logic [5:0] table_band;
            write(RATIO, q24(10.0));
            wait (preset_en);
            ring_scale = 0.92;
            wait (dut.search_done);
            #1 table_band = band;
            outside = 0;
            for (cycles = 0; cycles < 20000 && !(locked && band != table_band); cycles++) begin
                @(posedge ref_clk);
                if (locked && (vctrl < 0.4 || vctrl > 0.8)) outside++;
            end
            check(locked && band == table_band + 6'd1 && outside == 0 && vctrl > 0.4 && vctrl < 0.8,
                  $sformatf("stale table: band %0d from the table, lock on %0d at %.3f V, %0d cycles locked outside",
                            table_band, band, vctrl, outside));
            ring_scale = 1.0;
            write(CTRL, 32'h0);
            write(RATIO, q24(20.0));
            write(CTRL, 32'hB);
            wait_locked(400000, cycles);
        end

        // Near command ramped, far one ramped until its band runs out
        run_ramp(19.5, 1'b1);
        windows_before = band_windows;
        run_ramp(17.6, 1'b0);
        check(band_windows == windows_before, "the band after the ramp came from the table");
        write(CTRL, 32'h3);
        wait_locked(100000, cycles);
    endtask

    // A hang leaves no summary line, which the runner counts as a failure
    initial begin
        #10ms;
        $display("watchdog: no summary after 10 ms");
        $finish(0);
    end

    initial begin
        run_start_up();
        run_refused();
        run_ramp(19.5, 1'b1);
        run_ramp(15.0, 1'b0);
        run_drift();
        run_fast_drift();
        run_reference_stop();
        run_command_in_search();
        run_command_in_trial();
        run_command_in_sweep();
        run_failure();
        run_end_code();
        run_fold();
        run_relock();
        run_table();
        check(gated_while_open == 0, $sformatf("clk_en high with the loop open in %0d cycles", gated_while_open));
        check(pump_in_preset == 0, "pump never on during the preset");
        check(starts_lost == 0, $sformatf("%0d search windows started while the counter was busy", starts_lost));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
