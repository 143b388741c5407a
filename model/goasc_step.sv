// Model top for a phase-step run: preset band and vctrl, loop closed, feedback logic alone.
`timescale 1ns/1fs
module goasc_step;

    // RUN SETTINGS
    real     ratio;                 // commanded ratio, top of the spread
    int      spread;
    int      integer_mode;
    int      start_band;
    real     start_vctrl;           // V
    real     phase_ns;              // reference lead over the first feedback edge
    real     run_us;

    logic [28:0] ratio_q24;

    // LOOP SIGNALS
    logic       ref_clk;
    logic       fb_clk;
    logic       fb_rst_n;
    logic       bias_en, preset_en, cp_en, ring_en, clk_en;
    logic [5:0] band;
    logic [3:0] trim;
    logic [4:0] m;
    logic       vctrl_low, vctrl_high, duty_high, vco, clk_out;
    logic       saturated;
    logic [28:0] n_mod;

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
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .duty_high  (duty_high),
        .vco        (vco),
        .clk_out    (clk_out)
    );

    goasc_fb fb (
        .fb_clk       (fb_clk),
        .rst_n        (fb_rst_n),
        .ratio        (ratio_q24),
        .spread_en    (spread != 0),
        .hold         (1'b0),
        .integer_mode (integer_mode != 0),
        .m            (m),
        .saturated    (saturated),
        .n_mod        (n_mod),
        .at_top       ()
    );

    loop_monitor monitor (
        .ref_clk       (ref_clk),
        .fb_clk        (fb_clk),
        .clk_out       (clk_out),
        .rst_n         (fb_rst_n),
        .m             (m),
        .n_mod         (n_mod),
        .vctrl         (analog.vctrl),
        .vco_frequency (analog.frequency),
        .ref_period_ns (analog.ref_period * 1.0e9)
    );

    // SETTINGS
    function automatic real real_arg(input string name, input real fallback);
        real value;
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f%s", value, text) != 1)
            $fatal(1, "+%s is not a number", name);
        return value;
    endfunction

    initial begin
        ratio        = real_arg("ratio", 19.9);
        spread       = int'(real_arg("spread", 1));
        integer_mode = int'(real_arg("integer", 0));
        start_band   = int'(real_arg("band", -1));
        start_vctrl  = real_arg("vctrl", -1.0);
        phase_ns     = real_arg("phase_ns", 2.0);
        run_us       = real_arg("run_us", 4.0);
        if (ratio < 9.915 || ratio > 20.0)
            $fatal(1, "ratio %f outside 9.915 to 20.0", ratio);
        if (start_band < 0 || start_band > 63)
            $fatal(1, "give the start band with +band=0..63");
        if (start_vctrl <= 0.0)
            $fatal(1, "give the start vctrl with +vctrl=V");
        ratio_q24 = 29'($rtoi(ratio * 16777216.0 + 0.5));
    end

    // START
    // The ring starts with the divider idle, so its first edge is known in
    // advance and the first reference edge is placed phase_ns ahead of it.
    real ring_start_ns, first_fb_ns;

    initial begin
        ref_clk   = 0;
        fb_rst_n  = 0;
        bias_en   = 1;
        preset_en = 0;
        cp_en     = 1;
        ring_en   = 0;
        clk_en    = 1;
        trim      = 4'd8;
        band      = 6'd0;
        wait (analog.loaded);
        band          = 6'(start_band);
        analog.v1     = start_vctrl;
        analog.vctrl  = start_vctrl;
        ring_start_ns = 10.0 + (phase_ns > 0.0 ? phase_ns : 0.0);
        first_fb_ns   = ring_start_ns + 0.5e9 / analog.ring_frequency(start_band, start_vctrl)
                      + analog.divider_delay * 1.0e9;
        fork
            begin
                #2.1 fb_rst_n = 1;
                #(ring_start_ns - $realtime) ring_en = 1;
            end
            begin
                #(first_fb_ns - phase_ns);
                forever begin
                    ref_clk = 1;
                    #(analog.ref_period * 0.5e9) ref_clk = 0;
                    #(analog.ref_period * 0.5e9);
                end
            end
        join
    end

    // RUN AND SUMMARY
    initial begin
        wait (analog.loaded);
        #100 monitor.judging = 1;
        #(run_us * 1000.0 - 100);
        $display("corner = %s", analog.corner);
        $display("final_vctrl = %.6f", analog.vctrl);
        $display("largest_residual_ps = %.3f", monitor.largest_residual * 1.0e12);
        $display("modulus_errors = %0d", analog.modulus_errors);
        $finish;
    end

endmodule
