// Known answers for the blocks of the real-number model, from the table in blocks.params.
`timescale 1ns/1fs
module tb_model_blocks;

    // Values of blocks.params
    localparam real ICP     = 10.0e-6;
    localparam real R       = 28.0e3;
    localparam real C1      = 42.0e-12;
    localparam real C2      = 1.8e-12;
    localparam real OVERLAP = 1.0;          // ns
    localparam real DELAY   = 0.3;          // ns
    localparam real F_BAND5 = 0.7e9;        // band 5 at 0.6 V
    localparam real F_SLOPE = 0.2e9;        // band 5, Hz per V
    localparam real PRESET_TAU = 1.7e-6;

    logic       ref_clk = 0, bias_en = 0, preset_en = 1, cp_en = 0, ring_en = 0, clk_en = 0;
    logic [5:0] band = 6'd5;
    logic [3:0] trim = 4'd8;
    logic [4:0] m = 5'd10;
    logic       fb_clk, vctrl_low, vctrl_high, duty_high, vco, clk_out;

    goasc_analog analog (.*);

    `include "checks.svh"

    function automatic bit near(input real value, input real expected, input real tolerance);
        return value - expected <= tolerance && expected - value <= tolerance;
    endfunction

    realtime vco_edges [$];
    realtime fb_edges [$];
    realtime up_rise, up_fall, dn_rise, dn_fall;

    always @(posedge vco)    vco_edges.push_back($realtime);
    always @(posedge fb_clk) fb_edges.push_back($realtime);
    always @(posedge analog.up) up_rise = $realtime;
    always @(negedge analog.up) up_fall = $realtime;
    always @(posedge analog.dn) dn_rise = $realtime;
    always @(negedge analog.dn) dn_fall = $realtime;

    task automatic pulse_ref();
        ref_clk = 1;
        #10 ref_clk = 0;
    endtask

    real expected, total, tau, period, gap, start, share;

    initial begin
        wait (analog.loaded);
        #1;
        check(near(analog.vctrl, 0.6, 1e-12), "vctrl starts at the preset");

        // FILTER, CONSTANT UP CURRENT
        // 100 ns of up current from 0.6 V: both nodes ramp at I / (C1 + C2), and
        // vctrl rises above the mean by C1 / (C1 + C2) of the voltage across R
        bias_en   = 1;
        cp_en     = 1;
        preset_en = 0;
        #1;
        force analog.up = 1'b1;
        #100;
        analog.advance($realtime);
        total    = C1 + C2;
        tau      = R * C1 * C2 / total;
        expected = 0.6 + ICP * 100e-9 / total + ICP * R * (C1 / total) ** 2 * (1.0 - $exp(-100e-9 / tau));
        check(near(analog.vctrl, expected, 1e-5), $sformatf("vctrl %.6f after 100 ns of up current, %.6f expected", analog.vctrl, expected));
        release analog.up;
        force analog.up = 1'b0;
        #1;

        // FILTER, DOWN CURRENT
        force analog.dn = 1'b1;
        #50;
        release analog.dn;
        force analog.dn = 1'b0;
        #500;
        analog.advance($realtime);
        // after the pulses the nodes share the charge: 100 ns up and 50 ns down
        expected = 0.6 + ICP * 50e-9 / total;
        check(near(analog.vctrl, expected, 1e-5), $sformatf("vctrl %.6f settled after up and down, %.6f expected", analog.vctrl, expected));
        check(near(analog.vctrl, analog.v1, 1e-5), "no voltage across R after the pulses settle");
        release analog.up;
        release analog.dn;

        // PRESET
        // C1 relaxes to 0.6 V with the preset's time constant, and vctrl sits on the divider
        // of the preset source and R at 1 - R C1 / tau of C1's distance from 0.6 V
        start     = analog.v1;
        preset_en = 1;
        #1;
        analog.advance($realtime);
        share    = 1.0 - R * C1 / PRESET_TAU;
        expected = 0.6 + (start - 0.6) * $exp(-1e-9 / PRESET_TAU);
        check(near(analog.v1, expected, 1e-9), $sformatf("C1 node %.6f 1 ns into the preset, %.6f expected", analog.v1, expected));
        check(near(analog.vctrl, 0.6 + (expected - 0.6) * share, 1e-9), $sformatf("vctrl %.6f on the preset divider", analog.vctrl));
        #1000;
        analog.advance($realtime);
        expected = 0.6 + (start - 0.6) * $exp(-1001e-9 / PRESET_TAU);
        check(near(analog.v1, expected, 1e-9), $sformatf("C1 node %.6f 1 us into the preset, %.6f expected", analog.v1, expected));
        check(near(analog.vctrl, 0.6 + (expected - 0.6) * share, 1e-9), $sformatf("vctrl %.6f on the preset divider", analog.vctrl));

        // released, the nodes share their charge through R from where the preset left them
        expected  = (C1 * analog.v1 + C2 * analog.vctrl) / total;
        preset_en = 0;
        #2000;
        analog.advance($realtime);
        check(near(analog.vctrl, expected, 1e-6) && near(analog.v1, expected, 1e-6),
              $sformatf("vctrl %.6f 2 us after release, %.6f expected", analog.vctrl, expected));

        preset_en = 1;
        #25000;
        analog.advance($realtime);
        check(near(analog.vctrl, 0.6, 1e-6) && near(analog.v1, 0.6, 1e-6), "preset brings both nodes to 0.6 V");

        // RING AND DIVIDER
        // vctrl held at 0.6 V by the preset; pump off
        cp_en   = 0;
        ring_en = 1;
        #1000;
        period = (vco_edges[vco_edges.size() - 1] - vco_edges[vco_edges.size() - 101]) / 100.0;
        check(near(period, 1.0e9 / F_BAND5, 1e-6), $sformatf("ring period %.6f ns at band 5, 0.6 V", period));
        period = (fb_edges[fb_edges.size() - 1] - fb_edges[fb_edges.size() - 11]) / 10.0;
        check(near(period, 10.0e9 / F_BAND5, 1e-5), $sformatf("divider period %.6f ns with m 10", period));
        gap = -1.0;
        for (int i = vco_edges.size() - 1; i >= 0 && gap < 0.0; i--)
            if (vco_edges[i] < fb_edges[fb_edges.size() - 1])
                gap = fb_edges[fb_edges.size() - 1] - vco_edges[i];
        check(near(gap, DELAY, 1e-6), $sformatf("feedback edge %.4f ns after its ring edge", gap));

        // interpolation halfway between the 0.6 and 0.7 V points
        preset_en = 0;
        force analog.vctrl = 0.65;
        #200;
        period = (vco_edges[vco_edges.size() - 1] - vco_edges[vco_edges.size() - 51]) / 50.0;
        expected = 1.0e9 / (F_BAND5 + 0.05 * F_SLOPE);
        check(near(period, expected, 1e-6), $sformatf("ring period %.6f ns at 0.65 V, %.6f expected", period, expected));

        // a higher band is faster
        band = 6'd6;
        #200;
        check((vco_edges[vco_edges.size() - 1] - vco_edges[vco_edges.size() - 51]) / 50.0 < expected, "band 6 faster than band 5");
        band = 6'd5;

        // VWIN
        force analog.vctrl = 0.39;
        pulse_ref();
        #1;
        check(vctrl_low === 1 && vctrl_high === 0, "vctrl 0.39 V raises vctrl_low only");
        force analog.vctrl = 0.81;
        pulse_ref();
        #1;
        check(vctrl_low === 0 && vctrl_high === 1, "vctrl 0.81 V raises vctrl_high only");
        force analog.vctrl = 0.6;
        pulse_ref();
        #1;
        check(vctrl_low === 0 && vctrl_high === 0, "vctrl 0.6 V raises no flag");

        // DUTY SENSOR
        // duty 44 + 0.75 code: code 7 low, code 9 high, and nothing with the gate closed
        trim = 4'd9;
        pulse_ref();
        #1;
        check(duty_high === 0, "duty_high low with the gate closed");
        clk_en = 1;
        #20;
        pulse_ref();
        #1;
        check(duty_high === 1, "duty_high with code 9 (50.75 %)");
        trim = 4'd7;
        pulse_ref();
        #1;
        check(duty_high === 0, "duty_high low with code 7 (49.25 %)");

        // OUTPUT GATE
        #20;
        check(clk_out === vco, "gate open follows the ring");
        clk_en = 0;
        #0.001;
        check(clk_out === 1'b0, "gate closes at once with clk_en low");
        release analog.vctrl;

        // DETECTOR
        // reference 2 ns ahead of feedback: up for 2 ns plus the overlap, dn for the overlap
        ring_en = 0;
        #100;
        force analog.up = 1'b0;
        force analog.dn = 1'b0;
        #1;
        release analog.up;
        release analog.dn;
        preset_en = 1;
        cp_en     = 1;
        #10;
        fork
            pulse_ref();
            begin
                #2 force analog.fb_clk = 1;
                #5 force analog.fb_clk = 0;
            end
        join
        #20;
        release analog.fb_clk;
        check(near(up_fall - up_rise, 2.0 + OVERLAP, 1e-6), $sformatf("up %.4f ns wide", up_fall - up_rise));
        check(near(dn_fall - dn_rise, OVERLAP, 1e-6), $sformatf("dn %.4f ns wide", dn_fall - dn_rise));

        // REPLICA
        // After up 2 ns longer than dn, the up source carries (T - t_dn) / (T - t_up) of its
        // current, so a matched comparison then adds that excess over the overlap.
        check(near(analog.up_scale, 19.0 / 17.0, 1e-9), $sformatf("up scale %.6f after the skewed comparison", analog.up_scale));
        preset_en = 0;
        #1;
        analog.advance($realtime);
        start = C1 * analog.v1 + C2 * analog.vctrl;
        fork
            pulse_ref();
            begin
                force analog.fb_clk = 1;
                #5 force analog.fb_clk = 0;
            end
        join
        #20;
        release analog.fb_clk;
        analog.advance($realtime);
        expected = ICP * (19.0 / 17.0 - 1.0) * OVERLAP * 1e-9;
        check(near(C1 * analog.v1 + C2 * analog.vctrl - start, expected, 1e-19),
              $sformatf("matched comparison moved %.4g C, %.4g C expected", C1 * analog.v1 + C2 * analog.vctrl - start, expected));
        check(near(analog.up_scale, 1.0, 1e-9), "a matched comparison restores the up source");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
