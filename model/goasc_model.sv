// Model top: goasc_ctrl closing the loop around the analog model, driven by a script of events.
`timescale 1ns/1fs

`ifndef GOASC_N_MOD
`define GOASC_N_MOD dut.feedback.n_mod
`endif

module goasc_model;

    localparam real ONE        = 16777216.0;
    localparam int  WINDOW     = 25;        // reference cycles a frequency window
    localparam real RATIO_LOW  = 9.915;
    localparam real RATIO_HIGH = 20.0;
    localparam real SPREAD     = 0.0085;

    // Register addresses
    localparam logic [2:0] RATIO = 3'd0, CTRL = 3'd1, STATUS = 3'd2, BAND = 3'd3, TRIM = 3'd4;

    // LOOP SIGNALS
    logic        ref_clk;
    logic        rst_n;
    logic        test_mode;
    logic        reg_we;
    logic [2:0]  reg_addr;
    logic [31:0] reg_wdata;
    logic [31:0] reg_rdata;
    logic        bias_en, preset_en, cp_en, ring_en, clk_en;
    logic [5:0]  band;
    logic [3:0]  trim;
    logic [4:0]  m;
    logic        vctrl_low, vctrl_high, duty_high;
    logic        locked;
    logic        fb_clk, vco, clk_out;
    logic        flag_low, flag_high, flag_duty;

    goasc_analog analog (
        .ref_clk    (ref_clk),
        .bias_en    (bias_en),
        .preset_en  (preset_en),
        .cp_en      (cp_en),
        .ring_en    (ring_en),
        .clk_en     (clk_en),
        .band       (band),
        .trim       (trim),
        .m          (m),
        .fb_clk     (fb_clk),
        .vctrl_low  (flag_low),
        .vctrl_high (flag_high),
        .duty_high  (flag_duty),
        .vco        (vco),
        .clk_out    (clk_out)
    );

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

    loop_monitor monitor (
        .ref_clk       (ref_clk),
        .fb_clk        (fb_clk),
        .clk_out       (clk_out),
        .rst_n         (rst_n),
        .m             (m),
        .n_mod         (`GOASC_N_MOD),
        .vctrl         (analog.vctrl),
        .vco_frequency (analog.frequency),
        .ref_period_ns (analog.ref_period * 1.0e9)
    );

    goasc_checks assertions (
        .ref_clk        (ref_clk),
        .fb_clk         (fb_clk),
        .rst_n          (rst_n),
        .clk_out        (clk_out),
        .bias_en        (bias_en),
        .preset_en      (preset_en),
        .cp_en          (cp_en),
        .ring_en        (ring_en),
        .clk_en         (clk_en),
        .locked         (locked),
        .search_running (dut.search_running),
        .ratio          (dut.ratio),
        .spread_en      (dut.spread_en),
        .integer_mode   (dut.integer_mode),
        .hold           (dut.hold),
        .at_top         (dut.at_top),
        .ref_period_ns  (analog.ref_period * 1.0e9)
    );

    // FLAG FORCING
    // A forced flag replaces the comparator's output at the logic's input only.
    bit force_low, force_high, force_duty;
    bit forced_low, forced_high, forced_duty;

    assign vctrl_low  = force_low  ? forced_low  : flag_low;
    assign vctrl_high = force_high ? forced_high : flag_high;
    assign duty_high  = force_duty ? forced_duty : flag_duty;

    // CHECK ACCOUNTING
    int failures;
    int checks;

    task automatic fail(input string reason);
        failures++;
        $display("FAIL %0.3f us: %s", $realtime / 1000.0, reason);
    endtask

    task automatic check(input bit ok, input string reason);
        checks++;
        if (!ok)
            fail(reason);
    endtask

    // REFERENCE CLOCK
    // A stop lets the running cycle finish low, and a restart begins with a rising edge.
    bit      ref_run;
    realtime last_ref_edge;

    initial begin
        ref_clk = 1'b0;
        ref_run = 1'b1;
        wait (analog.loaded);
        forever begin
            if (!ref_run)
                wait (ref_run);
            ref_clk = 1'b1;
            last_ref_edge = $realtime;
            #(analog.ref_period * 0.5e9) ref_clk = 1'b0;
            #(analog.ref_period * 0.5e9);
        end
    end

    // REGISTER PORT
    // Writes and reads are driven on the falling reference edge and taken by
    // the logic on the next rising edge.
    task automatic write_register(input logic [2:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = RATIO;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data     = reg_rdata;
        reg_addr = RATIO;
    endtask

    function automatic logic [31:0] q24(input real value);
        return 32'($rtoi(value * ONE + 0.5));
    endfunction

    // FREQUENCY WINDOWS
    // Output frequency over 25 reference cycles, from the first and last ring
    // edge inside the window, and the count of feedback edges in it.
    int      ref_in_window;
    int      fb_in_window;
    int      vco_in_window;
    realtime first_vco, last_vco;
    real     window_frequency;          // Hz, last whole window
    int      window_fb;                 // feedback edges in the last whole window
    bit      window_gated;              // clk_en was high through the last window
    bit      window_open;
    bit      clk_en_through;

    initial begin
        ref_in_window = 0;
        fb_in_window  = 0;
        vco_in_window = 0;
        window_open   = 0;
    end

    always @(posedge vco) begin
        if (vco_in_window == 0)
            first_vco = $realtime;
        last_vco = $realtime;
        vco_in_window++;
    end

    always @(posedge fb_clk)
        fb_in_window++;

    always @(posedge ref_clk) begin
        if (ref_in_window == WINDOW) begin
            window_fb        = fb_in_window;
            window_frequency = vco_in_window > 1 ? (vco_in_window - 1) / ((last_vco - first_vco) * 1.0e-9) : 0.0;
            window_gated     = window_open && clk_en_through;
            window_done();
            ref_in_window = 0;
        end
        if (ref_in_window == 0) begin
            fb_in_window   = 0;
            vco_in_window  = 0;
            clk_en_through = clk_en === 1'b1;
            window_open    = 1;
        end
        ref_in_window++;
        if (clk_en !== 1'b1)
            clk_en_through = 0;
    end

    always @(negedge clk_en)
        clk_en_through = 0;

    // JUDGED SPAN
    // Statistics between "judge on" and "judge off": the output frequency's
    // extremes, the residual phase error, gate and lock changes.
    bit      judging;
    real     commanded;                 // ratio of the last accepted command
    real     f_low, f_high;
    int      windows;
    int      window_misses;
    real     residual_sum, residual_min, residual_max, phase_sum;
    int      residual_count;
    int      gate_changes;
    int      lock_drops;
    real     f_out_max;                 // Hz, gated output, whole run

    task automatic window_done();
        if (window_gated && window_frequency > f_out_max)
            f_out_max = window_frequency;
        if (window_gated && (window_fb < WINDOW - 1 || window_fb > WINDOW + 1))
            fail_once(3, $sformatf("output enabled with %0d feedback edges in %0d reference cycles", window_fb, WINDOW));
        if (judging) begin
            windows++;
            if (window_frequency < f_low)  f_low  = window_frequency;
            if (window_frequency > f_high) f_high = window_frequency;
            if (window_fb < WINDOW - 1 || window_fb > WINDOW + 1)
                window_misses++;
        end
    endtask

    always @(posedge fb_clk) begin
        #0.002;
        if (judging && rst_n) begin
            residual_sum += monitor.residual;
            phase_sum    += monitor.phase_error;
            residual_count++;
            if (monitor.residual < residual_min) residual_min = monitor.residual;
            if (monitor.residual > residual_max) residual_max = monitor.residual;
        end
    end

    always @(clk_en)
        if (judging)
            gate_changes++;

    always @(negedge locked)
        if (judging)
            lock_drops++;

    task automatic judge_start();
        judging       = 1;
        monitor.judging = 1;
        monitor.largest_residual = 0.0;
        monitor.base_q24 = monitor.error_history[0];
        f_low         = 1.0e12;
        f_high        = 0.0;
        windows       = 0;
        window_misses = 0;
        residual_sum  = 0.0;
        phase_sum     = 0.0;
        residual_min  = 1.0;
        residual_max  = -1.0;
        residual_count = 0;
        gate_changes  = 0;
        lock_drops    = 0;
    endtask

    real spread_pct, residual_deviation, residual_largest, f_cmd;

    // The modulator's accumulated error has an arbitrary constant from the start of
    // the run, so the residual is taken about its own mean and the mean phase error
    // (static error and tracking lag) is added back for the largest value.
    task automatic judge_stop();
        real mean, offset;
        judging = 0;
        monitor.judging = 0;
        f_cmd = commanded / analog.ref_period;
        spread_pct = 100.0 * (f_cmd - f_low) / f_cmd;
        mean = residual_count > 0 ? residual_sum / residual_count : 0.0;
        residual_deviation = residual_max - mean > mean - residual_min ? residual_max - mean : mean - residual_min;
        offset = residual_count > 0 ? phase_sum / residual_count - mean : 0.0;
        residual_largest = residual_max + offset > -(residual_min + offset) ? residual_max + offset : -(residual_min + offset);
        $display("judged_us = %.3f", windows * WINDOW * analog.ref_period * 1.0e6);
        $display("f_cmd_ghz = %.6f", f_cmd * 1.0e-9);
        $display("f_top_ghz = %.6f", f_high * 1.0e-9);
        $display("f_bottom_ghz = %.6f", f_low * 1.0e-9);
        $display("spread_pct = %.4f", spread_pct);
        $display("residual_largest_ps = %.1f", residual_largest * 1.0e12);
        $display("phase_error_mean_ps = %.1f", (residual_count > 0 ? phase_sum / residual_count : 0.0) * 1.0e12);
        $display("residual_deviation_ps = %.1f", residual_deviation * 1.0e12);
        $display("window_misses = %0d", window_misses);
        $display("gate_changes = %0d", gate_changes);
        $display("lock_drops = %0d", lock_drops);
    endtask

    // The last whole window inside the spread below the command, with a margin
    // of 0.2 % for the modulator and the ramp's lag.
    function automatic bit at_command();
        real f;
        f = commanded / analog.ref_period;
        return window_fb >= WINDOW - 1 && window_fb <= WINDOW + 1
            && window_frequency >= f * (1.0 - SPREAD - 0.002) && window_frequency <= f * 1.002;
    endfunction

    // A code next to the ratio: one of the two codes of a half whose frequencies at the
    // preset bracket it, since a search of that half ends on one of them.
    function automatic bit next_to_ratio(input int code, input real ratio);
        real target;
        target = ratio / analog.ref_period;
        for (int below = 0; below < 63; below++) begin
            if (below % 32 == 31)
                continue;
            if (analog.ring_frequency(below, analog.preset) <= target
                && analog.ring_frequency(below + 1, analog.preset) >= target
                && (code == below || code == below + 1))
                return 1;
        end
        return 0;
    endfunction

    // ALWAYS-ON CHECKS
    // Each check is counted and printed once a run, at its first miss. The gate
    // and lock rules are assertions in goasc_checks.
    bit [5:0] reported;

    task automatic fail_once(input int index, input string reason);
        if (!reported[index]) begin
            reported[index] = 1;
            fail(reason);
        end
    endtask

    always @(negedge ref_clk) begin
        if (rst_n === 1'b1 && analog.loaded) begin
            // Icarus 13 reads $isunknown of a concatenation as 1, so the XOR reduction stands in
            if ((^{bias_en, preset_en, cp_en, ring_en, clk_en, band, trim, m, locked}) === 1'bx)
                fail_once(2, $sformatf("unknown output of goasc_ctrl: bias_en %b preset_en %b cp_en %b ring_en %b clk_en %b band %b trim %b m %b locked %b",
                                       bias_en, preset_en, cp_en, ring_en, clk_en, band, trim, m, locked));
        end
    end

    // In lock vctrl stays inside the vwin thresholds, except for the flag filter's
    // reaction time (2 us allowed) and at an end code, where no step can help.
    localparam int OUTSIDE_CYCLES = 100;
    int outside;

    initial outside = 0;

    always @(posedge ref_clk) begin
        analog.advance($realtime);
        if (locked === 1'b1 && band != 6'd0 && band != 6'd63
            && (analog.vctrl < analog.vwin_low || analog.vctrl > analog.vwin_high))
            outside++;
        else
            outside = 0;
        if (outside == OUTSIDE_CYCLES)
            fail_once(5, $sformatf("vctrl %.3f V outside the vwin thresholds for 2 us in lock on band %0d", analog.vctrl, band));
    end

    // A band change reaches the ring at once, so the gate must already be closed.
    always @(band) begin
        #0.01;
        if (rst_n === 1'b1 && clk_en === 1'b1)
            fail_once(4, $sformatf("band changed to %0d with clk_en high", band));
    end

    // REFERENCE LOSS
    // The feedback-clock monitor must gate the output, drop locked and stop the
    // pump within 8 feedback cycles of the first missing reference edge.
    localparam int REF_LOSS_CYCLES = 8;
    int  fb_since_loss;
    real vctrl_at_loss;

    always @(posedge fb_clk) begin
        if (!ref_run && $realtime > last_ref_edge + analog.ref_period * 1.0e9) begin
            fb_since_loss++;
            // The C1 node and not vctrl: a down pulse that the first unmatched feedback edge
            // starts puts Idn R across the filter's resistor, which is no change of the held value.
            if (fb_since_loss == 1) begin
                analog.advance($realtime);
                vctrl_at_loss = analog.v1;
            end
            if (fb_since_loss >= REF_LOSS_CYCLES && (clk_en !== 1'b0 || locked !== 1'b0 || cp_en !== 1'b0)) begin
                if (fb_since_loss == REF_LOSS_CYCLES)
                    fail($sformatf("reference stopped %0d feedback cycles ago, clk_en %b locked %b cp_en %b",
                                   fb_since_loss, clk_en, locked, cp_en));
            end
        end else begin
            fb_since_loss = 0;
        end
    end

    // TRIM WATCH
    realtime    mark_time;
    logic [5:0] saved_band;
    int trim_moves_gated, trim_moves_locked;

    initial begin
        trim_moves_gated  = 0;
        trim_moves_locked = 0;
    end

    always @(trim) begin
        if (rst_n === 1'b1 && clk_en === 1'b1 && locked !== 1'b1)
            trim_moves_gated++;
        if (rst_n === 1'b1 && locked === 1'b1)
            trim_moves_locked++;
    end

    // SCRIPT
    localparam byte SPACE = 8'd32, TAB = 8'd9, NEWLINE = 8'd10, RETURN = 8'd13, HASH = 8'd35;
    localparam int  MAX_FIELDS = 8;

    string tokens [MAX_FIELDS];
    int    fields;
    int    line_number;

    task automatic split(input string line);
        int start;
        fields = 0;
        start  = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] == SPACE || line[i] == TAB || line[i] == NEWLINE || line[i] == RETURN || line[i] == HASH) begin
                if (start >= 0) begin
                    if (fields == MAX_FIELDS)
                        $fatal(1, "script line %0d has too many fields", line_number);
                    tokens[fields] = line.substr(start, i - 1);
                    fields++;
                    start = -1;
                end
                if (i < line.len() && line[i] == HASH)
                    break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic real number(input int index);
        real   value;
        string text, rest;
        if (index >= fields)
            $fatal(1, "script line %0d: %s needs more values", line_number, tokens[0]);
        text = tokens[index];
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "script line %0d: '%s' is not a number", line_number, text);
        return value;
    endfunction

    function automatic logic [2:0] address(input string name);
        if (name == "RATIO")  return RATIO;
        if (name == "CTRL")   return CTRL;
        if (name == "STATUS") return STATUS;
        if (name == "BAND")   return BAND;
        if (name == "TRIM")   return TRIM;
        $fatal(1, "script line %0d: no register %s", line_number, name);
    endfunction

    // STATUS bits by name, and the ports that can be watched without a read
    function automatic int status_bit(input string name);
        if (name == "locked")         return 0;
        if (name == "busy")           return 1;
        if (name == "cal_failed")     return 2;
        if (name == "search_running") return 3;
        if (name == "drift_step")     return 4;
        if (name == "write_refused")  return 5;
        if (name == "end_flag")       return 6;
        if (name == "ref_lost")       return 7;
        return -1;
    endfunction

    function automatic int port_value(input string name);
        if (name == "clk_en")    return clk_en;
        if (name == "locked")    return locked;
        if (name == "cp_en")     return cp_en;
        if (name == "preset_en") return preset_en;
        if (name == "ring_en")   return ring_en;
        if (name == "bias_en")   return bias_en;
        if (name == "band")      return band;
        if (name == "trim")      return trim;
        $fatal(1, "script line %0d: no port %s", line_number, name);
    endfunction

    task automatic status_value(input string name, output int value);
        logic [31:0] data;
        int          index;
        index = status_bit(name);
        if (index < 0)
            $fatal(1, "script line %0d: no STATUS bit %s", line_number, name);
        read_register(STATUS, data);
        value = data[index];
    endtask

    // Ports are named plainly, STATUS bits as status.NAME.
    function automatic bit is_status(input string name);
        return name.len() > 7 && name.substr(0, 6) == "status.";
    endfunction

    task automatic observe(input string name, output int value);
        if (is_status(name))
            status_value(name.substr(7, name.len() - 1), value);
        else
            value = port_value(name);
    endtask

    task automatic run_command();
        string       command;
        logic [31:0] data;
        int          value, wanted;
        real         limit, low, high;
        realtime     deadline;
        bit          seen;

        command = tokens[0];
        if (command == "ratio") begin
            // RATIO write from a decimal ratio, read back: an accepted one becomes
            // the command, a refused one leaves the old value
            write_register(RATIO, q24(number(1)));
            if (number(1) >= RATIO_LOW && number(1) <= RATIO_HIGH)
                commanded = number(1);
            read_register(RATIO, data);
            check(data == q24(commanded), $sformatf("RATIO reads %f after a write of %f", data / ONE, number(1)));
        end else if (command == "write") begin
            write_register(address(tokens[1]), 32'($rtoi(number(2))));
        end else if (command == "ctrl") begin
            // ctrl ENABLE SPREAD INTEGER [TABLE]
            value = fields > 4 ? int'(number(4) != 0.0) : 0;
            write_register(CTRL, {28'd0, value != 0, number(3) != 0.0, number(2) != 0.0, number(1) != 0.0});
        end else if (command == "test_mode") begin
            @(negedge ref_clk) test_mode = number(1) != 0.0;
        end else if (command == "wait") begin
            #(number(1) * 1000.0);
        end else if (command == "wait_for") begin
            // wait_for NAME VALUE TIMEOUT_US
            wanted = int'(number(2));
            deadline = $realtime + number(3) * 1000.0;
            seen   = 0;
            while (!seen && $realtime < deadline) begin
                observe(tokens[1], value);
                if (value == wanted)
                    seen = 1;
                else if (!is_status(tokens[1]))
                    #20;
            end
            check(seen, $sformatf("%s did not reach %0d within %0.1f us", tokens[1], wanted, number(3)));
        end else if (command == "wait_lock_at") begin
            // wait_lock_at TIMEOUT_US: locked high and the last whole window at the command
            deadline = $realtime + number(1) * 1000.0;
            seen     = 0;
            while (!seen && $realtime < deadline) begin
                @(posedge ref_clk);
                if (locked === 1'b1 && at_command())
                    seen = 1;
            end
            check(seen, $sformatf("no lock at ratio %f within %0.1f us", commanded, number(1)));
        end else if (command == "expect") begin
            observe(tokens[1], value);
            check(value == int'(number(2)), $sformatf("%s is %0d, %0d expected", tokens[1], value, int'(number(2))));
        end else if (command == "expect_register") begin
            read_register(address(tokens[1]), data);
            check(data == 32'($rtoi(number(2))), $sformatf("%s reads 0x%08h, 0x%08h expected", tokens[1], data, 32'($rtoi(number(2)))));
        end else if (command == "expect_ratio") begin
            read_register(RATIO, data);
            check(data == q24(number(1)), $sformatf("RATIO reads %f, %f expected", data / ONE, number(1)));
        end else if (command == "hold") begin
            // hold NAME VALUE US: a port keeps its value for the whole span
            wanted = int'(number(2));
            deadline = $realtime + number(3) * 1000.0;
            seen   = 0;
            while ($realtime < deadline && !seen) begin
                @(posedge ref_clk or posedge fb_clk or clk_en or locked or band or cp_en or preset_en or ring_en or bias_en or trim);
                if (port_value(tokens[1]) != wanted)
                    seen = 1;
            end
            check(!seen, $sformatf("%s left %0d during %0.1f us", tokens[1], wanted, number(3)));
            if (seen)
                #(deadline - $realtime);
        end else if (command == "ref") begin
            if (tokens[1] == "stop")
                ref_run = 0;
            else if (tokens[1] == "start")
                ref_run = 1;
            else
                $fatal(1, "script line %0d: ref stop or ref start", line_number);
        end else if (command == "force") begin
            if (tokens[1] == "vctrl_low")       begin force_low  = 1; forced_low  = number(2) != 0.0; end
            else if (tokens[1] == "vctrl_high") begin force_high = 1; forced_high = number(2) != 0.0; end
            else if (tokens[1] == "duty_high")  begin force_duty = 1; forced_duty = number(2) != 0.0; end
            else $fatal(1, "script line %0d: no flag %s", line_number, tokens[1]);
        end else if (command == "release") begin
            if (tokens[1] == "vctrl_low")       force_low  = 0;
            else if (tokens[1] == "vctrl_high") force_high = 0;
            else if (tokens[1] == "duty_high")  force_duty = 0;
            else $fatal(1, "script line %0d: no flag %s", line_number, tokens[1]);
        end else if (command == "ring_scale") begin
            // ring_scale FACTOR RAMP_US: the ring's frequency moves linearly to FACTOR
            ramp_ring(number(1), number(2));
        end else if (command == "judge") begin
            if (tokens[1] == "on")
                judge_start();
            else
                judge_stop();
        end else if (command == "expect_spread") begin
            // A top within 0.05 % of the command allows the loop's overshoot at
            // the turning point, and still fails a centre spread by a factor of 8.
            check(spread_pct >= number(1) && spread_pct <= number(2) && f_high <= f_cmd * 1.0005,
                  $sformatf("spread %.4f %% (top %.6f GHz against %.6f), %.2f to %.2f expected",
                            spread_pct, f_high * 1.0e-9, f_cmd * 1.0e-9, number(1), number(2)));
        end else if (command == "expect_top") begin
            // expect_top TOLERANCE_PCT: the gated output never above the command
            limit = commanded / analog.ref_period * (1.0 + number(1) / 100.0);
            check(f_out_max <= limit, $sformatf("output reached %.6f GHz, limit %.6f", f_out_max * 1.0e-9, limit * 1.0e-9));
        end else if (command == "expect_judged") begin
            // lock through the span: no missed window, residual within half a VCO period
            limit = 0.5 * analog.ref_period / commanded;
            check(windows > 0 && window_misses == 0, $sformatf("%0d of %0d windows out of lock", window_misses, windows));
            check(residual_deviation <= limit, $sformatf("residual moved %.1f ps from its mean, %.1f allowed",
                                                         residual_deviation * 1.0e12, limit * 1.0e12));
            check(gate_changes == 0, $sformatf("%0d gate changes", gate_changes));
            check(lock_drops == 0, $sformatf("locked fell %0d times", lock_drops));
        end else if (command == "expect_no_drops") begin
            // over the last judged span: the gate never moved and locked never fell
            check(gate_changes == 0 && lock_drops == 0, $sformatf("%0d gate changes and %0d falls of locked", gate_changes, lock_drops));
        end else if (command == "expect_vctrl") begin
            analog.advance($realtime);
            low  = number(1);
            high = number(2);
            check(analog.vctrl >= low && analog.vctrl <= high, $sformatf("vctrl %.4f V outside %.3f to %.3f", analog.vctrl, low, high));
        end else if (command == "expect_vctrl_held") begin
            // vctrl within LIMIT V of its value when the reference stopped
            analog.advance($realtime);
            check(analog.vctrl - vctrl_at_loss <= number(1) && vctrl_at_loss - analog.vctrl <= number(1),
                  $sformatf("vctrl moved from %.4f to %.4f V", vctrl_at_loss, analog.vctrl));
        end else if (command == "expect_duty") begin
            // duty of the present trim code within the band around 50 %
            check(analog.duty_trim[trim] >= 50.0 - number(1) && analog.duty_trim[trim] <= 50.0 + number(1),
                  $sformatf("trim %0d gives %.2f %%", trim, analog.duty_trim[trim]));
        end else if (command == "expect_trim_before_lock") begin
            check(trim_moves_gated > 0 && trim_moves_locked == 0,
                  $sformatf("trim moved %0d times with the gate open and locked low, %0d times with locked high",
                            trim_moves_gated, trim_moves_locked));
        end else if (command == "save_band") begin
            saved_band = band;
        end else if (command == "expect_band_step") begin
            check(int'(band) - int'(saved_band) == int'(number(1)),
                  $sformatf("band went from %0d to %0d, a step of %0d expected", saved_band, band, int'(number(1))));
        end else if (command == "expect_band_near") begin
            check(next_to_ratio(band, number(1)),
                  $sformatf("band %0d is not next to ratio %.4f at the preset", band, number(1)));
        end else if (command == "expect_band_in") begin
            check(band >= int'(number(1)) && band <= int'(number(2)),
                  $sformatf("band %0d outside %0d to %0d", band, int'(number(1)), int'(number(2))));
        end else if (command == "expect_band") begin
            check(band == int'(number(1)), $sformatf("band %0d, %0d expected", band, int'(number(1))));
        end else if (command == "print") begin
            analog.advance($realtime);
            $display("vctrl = %.4f", analog.vctrl);
            $display("band = %0d", band);
            $display("trim = %0d", trim);
            $display("time_us = %.3f", $realtime / 1000.0);
        end else if (command == "mark") begin
            mark_time = $realtime;
        end else if (command == "print_since_mark") begin
            $display("%s = %.3f", tokens[1], ($realtime - mark_time) / 1000.0);
        end else begin
            $fatal(1, "script line %0d: unknown command %s", line_number, command);
        end
    endtask

    // RING DRIFT
    task automatic ramp_ring(input real target, input real ramp_us);
        real start;
        int  steps;
        start = analog.ring_scale;
        steps = ramp_us > 0.0 ? int'(ramp_us * 10.0) : 0;
        fork
            begin
                for (int i = 1; i <= steps; i++) begin
                    #100;
                    analog.ring_scale = start + (target - start) * i / steps;
                end
                analog.ring_scale = target;
            end
        join_none
    endtask

    // MAIN
    string script_name;
    string line;
    int    script;
    real   run_us;
    int    status;

    initial begin
        rst_n     = 1'b0;
        test_mode = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = RATIO;
        reg_wdata = '0;
        force_low  = 0;
        force_high = 0;
        force_duty = 0;
        reported   = '0;
        failures  = 0;
        checks    = 0;
        judging   = 0;
        commanded = RATIO_HIGH;
        f_out_max = 0.0;
        fb_since_loss = 0;
        if ($value$plusargs("vcd=%s", line)) begin
            $dumpfile(line);
            $dumpvars(0, dut);
        end
        if (!$value$plusargs("script=%s", script_name))
            $fatal(1, "no script: give +script=PATH");
        if (!$value$plusargs("run_us=%f", run_us))
            run_us = 200.0;
        script = $fopen(script_name, "r");
        if (script == 0)
            $fatal(1, "cannot open script %s", script_name);

        // The logic's reset synchronisers need a few reference cycles after release.
        wait (analog.loaded);
        #100 rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);

        line_number = 0;
        while (!$feof(script)) begin
            line = "";
            status = $fgets(line, script);
            if (status == 0)
                break;
            line_number++;
            split(line);
            if (fields > 0)
                run_command();
        end
        $fclose(script);
        finish_run();
    end

    // A run that outlives its bound counts as a failure rather than hanging the bench.
    initial begin
        wait (analog.loaded);
        #(run_us * 1000.0);
        fail($sformatf("script still running at %0.1f us", run_us));
        finish_run();
    end

    task automatic finish_run();
        check(analog.modulus_errors == 0, $sformatf("%0d divider loads outside 6 to 24", analog.modulus_errors));
        $display("end_us = %.3f", $realtime / 1000.0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
