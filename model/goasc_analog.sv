// Real-number model of the analog loop: detector, pump, filter, ring, divider, vwin and duty sensor.
`timescale 1ns/1fs
module goasc_analog (
    input  logic       ref_clk,
    input  logic       bias_en,
    input  logic       preset_en,
    input  logic       cp_en,
    input  logic       ring_en,
    input  logic       clk_en,
    input  logic [5:0] band,
    input  logic [3:0] trim,
    input  logic [4:0] m,
    output logic       fb_clk,
    output logic       vctrl_low,
    output logic       vctrl_high,
    output logic       duty_high,
    output logic       vco,
    output logic       clk_out
);

    localparam int MAX_POINTS = 16;
    localparam int CODES      = 64;
    localparam int MAX_FIELDS = MAX_POINTS + 2;

    // While a pump current flows it depends on vctrl, so the filter is stepped at
    // this size. With no current the update is exact over any interval. A 3 ns
    // pulse moves vctrl by about 15 mV, and 0.25 ns steps give the same phase
    // error as 0.02 ns steps to within 1 fs.
    localparam real PUMP_STEP_NS = 0.25;

    // The sensor decides high only above this duty, so that the trim search, which keeps the
    // largest code below the decision, ends on the code nearest 50 %. The duty_decision bench
    // gives 50.38 % at tt (schematic sensor and buffer, extracted ring).
    localparam real DUTY_DECISION = 50.38;

    // PARAMETERS
    string corner;
    real   vdd, ref_period, vwin_low, vwin_high, preset;
    real   pfd_overlap, lpf_r, lpf_c1, lpf_c2, lpf_preset_tau, divider_delay;
    int    ring_points, cp_points;
    real   ring_vctrl [MAX_POINTS];
    real   ring_band  [CODES * MAX_POINTS];
    real   cp_vctrl   [MAX_POINTS];
    real   cp_up      [MAX_POINTS];
    real   cp_dn      [MAX_POINTS];
    real   duty_trim  [16];
    bit    loaded;

    // STATE
    // v1 and vctrl are brought up to date only by advance(), which every block of
    // the model calls before it reads them. A reader from outside calls it too.
    real     v1;                    // C1 node
    real     vctrl;                 // C2 node, the ring's control
    realtime updated;               // time of v1 and vctrl, ns
    bit      up, dn;
    bit      up_on, dn_on, pump_on, held;
    realtime up_since, dn_since;    // rising edges of the detector's outputs, ns
    real     up_scale;              // the replica's share on the up source
    bit      gate;
    bit      running;
    logic [4:0] count;
    logic [4:0] modulus;
    int      modulus_errors;        // loads outside 6..24 while the ring runs
    real     frequency;             // ring frequency at the last half-period, Hz
    real     ring_scale;            // drift of the whole ring table, set by the bench

    // PARAMETER FILE
    // Every key must be present exactly once, and every value must be a number, so
    // a model never runs on a default.
    localparam byte SPACE = 8'd32, TAB = 8'd9, NEWLINE = 8'd10, RETURN = 8'd13, HASH = 8'd35;

    string tokens [MAX_FIELDS];
    int    fields;

    task automatic split(input string line);
        int start;
        fields = 0;
        start  = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] == SPACE || line[i] == TAB || line[i] == NEWLINE || line[i] == RETURN || line[i] == HASH) begin
                if (start >= 0) begin
                    if (fields == MAX_FIELDS)
                        $fatal(1, "parameter line has more than %0d fields: %s", MAX_FIELDS, line);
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

    function automatic real number(input string text, input string key);
        real   value;
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "parameter %s: '%s' is not a number", key, text);
        return value;
    endfunction

    task automatic expect_fields(input string key, input int wanted);
        if (fields != wanted)
            $fatal(1, "parameter %s has %0d values, %0d expected", key, fields - 1, wanted - 1);
    endtask

    task automatic load(input string path);
        int    file;
        int    status;
        string line;
        string key;
        int    code;
        bit    seen_band [CODES];
        string seen [$];
        string required [17];
        bit    found;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open parameter file %s", path);
        ring_points = 0;
        cp_points   = 0;
        foreach (seen_band[i]) seen_band[i] = 0;

        while (!$feof(file)) begin
            line = "";
            status = $fgets(line, file);
            if (status == 0)
                break;
            split(line);
            if (fields == 0)
                continue;
            key = tokens[0];
            if (key != "ring_band") begin
                foreach (seen[i])
                    if (seen[i] == key)
                        $fatal(1, "parameter %s given twice", key);
                seen.push_back(key);
            end

            if (key == "corner") begin
                expect_fields(key, 2);
                corner = tokens[1];
            end else if (key == "vdd") begin
                expect_fields(key, 2);
                vdd           = number(tokens[1], key);
            end else if (key == "ref_period") begin
                expect_fields(key, 2);
                ref_period    = number(tokens[1], key);
            end else if (key == "vwin_low") begin
                expect_fields(key, 2);
                vwin_low      = number(tokens[1], key);
            end else if (key == "vwin_high") begin
                expect_fields(key, 2);
                vwin_high     = number(tokens[1], key);
            end else if (key == "preset") begin
                expect_fields(key, 2);
                preset        = number(tokens[1], key);
            end else if (key == "pfd_overlap") begin
                expect_fields(key, 2);
                pfd_overlap   = number(tokens[1], key);
            end else if (key == "lpf_r") begin
                expect_fields(key, 2);
                lpf_r         = number(tokens[1], key);
            end else if (key == "lpf_c1") begin
                expect_fields(key, 2);
                lpf_c1        = number(tokens[1], key);
            end else if (key == "lpf_c2") begin
                expect_fields(key, 2);
                lpf_c2        = number(tokens[1], key);
            end else if (key == "lpf_preset_tau") begin
                expect_fields(key, 2);
                lpf_preset_tau = number(tokens[1], key);
            end else if (key == "divider_delay") begin
                expect_fields(key, 2);
                divider_delay = number(tokens[1], key);
            end else if (key == "ring_vctrl") begin
                if (fields < 3 || fields > MAX_POINTS + 1)
                    $fatal(1, "ring_vctrl needs 2 to %0d points", MAX_POINTS);
                ring_points = fields - 1;
                for (int i = 0; i < ring_points; i++)
                    ring_vctrl[i] = number(tokens[i+1], key);
            end else if (key == "ring_band") begin
                if (ring_points == 0)
                    $fatal(1, "ring_band comes before ring_vctrl");
                expect_fields(key, ring_points + 2);
                code = int'(number(tokens[1], key));
                if (code < 0 || code >= CODES || number(tokens[1], key) != real'(code))
                    $fatal(1, "ring_band code %s is not 0 to 63", tokens[1]);
                if (seen_band[code])
                    $fatal(1, "ring_band %0d given twice", code);
                seen_band[code] = 1;
                for (int i = 0; i < ring_points; i++) begin
                    ring_band[code * MAX_POINTS + i] = number(tokens[i+2], key);
                    if (ring_band[code * MAX_POINTS + i] <= 0.0)
                        $fatal(1, "ring_band %0d has a frequency that is not positive", code);
                end
            end else if (key == "cp_vctrl") begin
                if (fields < 3 || fields > MAX_POINTS + 1)
                    $fatal(1, "cp_vctrl needs 2 to %0d points", MAX_POINTS);
                cp_points = fields - 1;
                for (int i = 0; i < cp_points; i++)
                    cp_vctrl[i] = number(tokens[i+1], key);
            end else if (key == "cp_up") begin
                if (cp_points == 0)
                    $fatal(1, "cp_up comes before cp_vctrl");
                expect_fields(key, cp_points + 1);
                for (int i = 0; i < cp_points; i++)
                    cp_up[i] = number(tokens[i+1], key);
            end else if (key == "cp_dn") begin
                if (cp_points == 0)
                    $fatal(1, "cp_dn comes before cp_vctrl");
                expect_fields(key, cp_points + 1);
                for (int i = 0; i < cp_points; i++)
                    cp_dn[i] = number(tokens[i+1], key);
            end else if (key == "duty_trim") begin
                expect_fields(key, 17);
                for (int i = 0; i < 16; i++)
                    duty_trim[i] = number(tokens[i+1], key);
            end else begin
                $fatal(1, "unknown parameter %s", key);
            end
        end
        $fclose(file);

        // completeness
        foreach (seen_band[i])
            if (!seen_band[i])
                $fatal(1, "ring_band %0d missing from %s", i, path);
        required = '{"corner", "vdd", "ref_period", "vwin_low", "vwin_high", "preset", "ring_vctrl",
                     "cp_vctrl", "cp_up", "cp_dn", "pfd_overlap", "lpf_r", "lpf_c1", "lpf_c2",
                     "lpf_preset_tau", "divider_delay", "duty_trim"};
        foreach (required[i]) begin
            found = 0;
            foreach (seen[j])
                if (seen[j] == required[i])
                    found = 1;
            if (!found)
                $fatal(1, "parameter %s missing from %s", required[i], path);
        end
        for (int i = 1; i < ring_points; i++)
            if (ring_vctrl[i] <= ring_vctrl[i-1])
                $fatal(1, "ring_vctrl does not rise");
        for (int i = 1; i < cp_points; i++)
            if (cp_vctrl[i] <= cp_vctrl[i-1])
                $fatal(1, "cp_vctrl does not rise");
        if (vdd <= 0 || ref_period <= 0 || lpf_r <= 0 || lpf_c1 <= 0 || lpf_c2 <= 0 || pfd_overlap < 0 || divider_delay < 0)
            $fatal(1, "a supply, period, filter value or delay in %s is out of range", path);
        if (!(lpf_preset_tau > lpf_r * lpf_c1))
            $fatal(1, "lpf_preset_tau in %s is not above R C1", path);
        if (!(vwin_low < preset && preset < vwin_high && vwin_high < vdd))
            $fatal(1, "vwin thresholds and preset out of order in %s", path);
        loaded = 1;
    endtask

    // TABLE LOOKUP
    // Linear between points, so Kvco is the slope of each segment. The ring
    // extrapolates from its end segments, since a loop that runs to the rail must
    // still see a gain, and never goes below 1 MHz.
    function real ring_frequency(input int code, input real v);
        int  i;
        real f;
        i = 0;
        while (i < ring_points - 2 && v > ring_vctrl[i+1])
            i++;
        f = ring_band[code * MAX_POINTS + i]
          + (ring_band[code * MAX_POINTS + i + 1] - ring_band[code * MAX_POINTS + i])
          * (v - ring_vctrl[i]) / (ring_vctrl[i+1] - ring_vctrl[i]);
        f = f * ring_scale;
        return f < 1.0e6 ? 1.0e6 : f;
    endfunction

    function real pump_table(input real v, input bit down);
        real low, high;
        if (v <= cp_vctrl[0])
            return down ? cp_dn[0] : cp_up[0];
        for (int i = 1; i < cp_points; i++)
            if (v <= cp_vctrl[i]) begin
                low  = down ? cp_dn[i-1] : cp_up[i-1];
                high = down ? cp_dn[i] : cp_up[i];
                return low + (high - low) * (v - cp_vctrl[i-1]) / (cp_vctrl[i] - cp_vctrl[i-1]);
            end
        return down ? cp_dn[cp_points-1] : cp_up[cp_points-1];
    endfunction

    // The pump's sources collapse at the rails.
    function real pump_current(input real v);
        real i_up, i_dn;
        if (!pump_on)
            return 0.0;
        i_up = up_on && v < vdd ? pump_table(v, 1'b0) * up_scale : 0.0;
        i_dn = dn_on && v > 0.0 ? pump_table(v, 1'b1) : 0.0;
        return i_up - i_dn;
    endfunction

    // FILTER
    // R in series with C1, C2 across: for a constant current the mean voltage
    // ramps and the difference across R relaxes with tau = R C1 C2 / (C1 + C2).
    task integrate(input real current, input real dt_s);
        real total, tau, settled, mean, across;
        total   = lpf_c1 + lpf_c2;
        tau     = lpf_r * lpf_c1 * lpf_c2 / total;
        settled = current * lpf_r * lpf_c1 / total;
        mean    = (lpf_c1 * v1 + lpf_c2 * vctrl) / total + current * dt_s / total;
        across  = settled + (vctrl - v1 - settled) * $exp(-dt_s / tau);
        vctrl   = mean + across * lpf_c1 / total;
        v1      = mean - across * lpf_c2 / total;
        if (vctrl > vdd) vctrl = vdd;
        if (vctrl < 0.0) vctrl = 0.0;
    endtask

    // PRESET
    // The preset source drives vctrl through the tap divider and switch, and C1 through R as
    // well, so C1 relaxes to the preset with the measured time constant, tau = (Rp + R) C1, and
    // vctrl sits on the divider between the source and C1. C2 settles in tens of ns, which the
    // model leaves out.
    task preset_relax(input real dt_s);
        real share;
        share = 1.0 - lpf_r * lpf_c1 / lpf_preset_tau;
        v1    = preset + (v1 - preset) * $exp(-dt_s / lpf_preset_tau);
        vctrl = preset + (v1 - preset) * share;
    endtask

    task advance(input realtime now);
        realtime dt;
        if (!loaded)
            return;
        while (updated < now) begin
            dt = now - updated;
            if (held) begin
                preset_relax(dt * 1.0e-9);
            end else if (pump_on && (up_on || dn_on)) begin
                if (dt > PUMP_STEP_NS)
                    dt = PUMP_STEP_NS;
                integrate(pump_current(vctrl), dt * 1.0e-9);
            end else begin
                integrate(0.0, dt * 1.0e-9);
            end
            updated = updated + dt;
        end
    endtask

    // REPLICA
    // Each source runs into the dump node while its switch is off, and the replica amplifier
    // moves the up source until the dump node takes no mean current, so in a steady cycle
    // I_up (T - t_up) = I_dn (T - t_dn). The tables hold both currents after a matched cycle,
    // and the amplifier settles within a reference period, so each comparison sets the up
    // source's scale for the next. In lock this raises the pump's gain by T / (T - overlap).
    // On-times past half a period come only in acquisition and are capped there.
    function automatic real replica_scale(input real up_ns, input real dn_ns);
        real period_ns;
        period_ns = ref_period * 1.0e9;
        if (up_ns > period_ns / 2) up_ns = period_ns / 2;
        if (dn_ns > period_ns / 2) dn_ns = period_ns / 2;
        return (period_ns - dn_ns) / (period_ns - up_ns);
    endfunction

    // The integration runs on the states before a change, then takes the new ones.
    always @(up, dn, cp_en, bias_en, preset_en) begin
        advance($realtime);
        if (up && !up_on)
            up_since = $realtime;
        if (dn && !dn_on)
            dn_since = $realtime;
        if (!up && up_on && pump_on)
            up_scale = replica_scale($realtime - up_since, $realtime - dn_since);
        up_on   = up;
        dn_on   = dn;
        pump_on = cp_en === 1'b1 && bias_en === 1'b1;
        held    = preset_en === 1'b1;
        if (held)
            preset_relax(0.0);
        if (!pump_on)
            up_scale = 1.0;
    end

    // LOAD
    string path;

    initial begin
        loaded  = 0;
        updated = 0;
        up      = 0;
        dn      = 0;
        fb_clk  = 0;
        vco     = 0;
        gate    = 0;
        count   = 0;
        modulus = 0;
        modulus_errors = 0;
        vctrl_low  = 0;
        vctrl_high = 0;
        duty_high  = 0;
        frequency  = 0;
        ring_scale = 1.0;
        up_scale   = 1.0;
        up_since   = 0;
        dn_since   = 0;
        if (!$value$plusargs("params=%s", path) && !$value$plusargs("params+%s", path))
            $fatal(1, "no parameter file: give +params=PATH");
        load(path);
        v1    = preset;
        vctrl = preset;
    end

    // DETECTOR
    // Tri-state with a reset delay, so both currents flow for pfd_overlap after
    // every comparison.
    always @(posedge ref_clk) up <= 1'b1;
    always @(posedge fb_clk)  dn <= 1'b1;

    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            #(pfd_overlap * 1.0e9);
            up <= 1'b0;
            dn <= 1'b0;
        end
    end

    // RING
    // The half-period is taken from vctrl at its start. vctrl moves at most a few
    // mV in a half-period, so the error stays far below the loop's own ripple.
    initial begin
        wait (loaded);
        forever begin
            running = ring_en === 1'b1 && bias_en === 1'b1 && band !== 6'bx;
            if (!running) begin
                vco = 1'b0;
                @(ring_en, bias_en, band);
            end else begin
                advance($realtime);
                frequency = ring_frequency(band, vctrl);
                #(0.5e9 / frequency);
                vco = ~vco;
            end
        end
    end

    // DIVIDER
    // The modulus present at the start of a period sets its length, so a value
    // launched on a feedback edge counts in the period after it. The ring's last
    // half-period after ring_en falls still ends in an edge, and is not checked.
    always @(posedge vco) begin
        if (count == 5'd0 || count === 5'bx) begin
            if (ring_en === 1'b1 && bias_en === 1'b1)
                assert (m >= 5'd6 && m <= 5'd24)
                    else $error("divider took modulus %0d at %0.3f us, 6 to 24 allowed", m, $realtime / 1000.0);
            modulus = m;
            if (m === 5'bx || m < 5'd6 || m > 5'd24) begin
                modulus_errors++;
                if (m === 5'bx || m < 5'd4)
                    modulus = 5'd20;
            end
            count = modulus - 5'd1;
            fb_clk <= #(divider_delay * 1.0e9) 1'b1;
        end else begin
            count = count - 5'd1;
            if (count == (modulus >> 1))
                fb_clk <= #(divider_delay * 1.0e9) 1'b0;
        end
    end

    // OUTPUT GATE
    // The gate opens on a falling ring edge and clears at once with clk_en low.
    always @(negedge vco or negedge clk_en) begin
        if (clk_en !== 1'b1)
            gate <= 1'b0;
        else
            gate <= 1'b1;
    end

    assign clk_out = vco & gate;

    // VWIN AND DUTY SENSOR
    // Both are clocked by the reference, so they freeze with it.
    always @(posedge ref_clk) begin
        advance($realtime);
        vctrl_low  <= bias_en === 1'b1 && vctrl < vwin_low;
        vctrl_high <= bias_en === 1'b1 && vctrl > vwin_high;
        duty_high  <= gate && running && duty_trim[trim] > DUTY_DECISION;
    end

    // RAILS
    always @(posedge ref_clk) begin
        advance($realtime);
        assert (vctrl >= 0.0 && vctrl <= vdd)
            else $error("vctrl %.4f V outside the rails 0 to %.3f V at %0.3f us", vctrl, vdd, $realtime / 1000.0);
    end

endmodule
