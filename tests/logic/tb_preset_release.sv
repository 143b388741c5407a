// Preset of the model's filter from a charged C1, read at release.
`timescale 1ns/1fs
module tb_preset_release;

    logic       ref_clk = 0, bias_en = 1, preset_en = 0, cp_en = 0, ring_en = 0, clk_en = 0;
    logic [5:0] band = 6'd0;
    logic [3:0] trim = 4'd0;
    logic [4:0] m = 5'd10;
    logic       fb_clk, vctrl_low, vctrl_high, duty_high, vco, clk_out;
    real        start, hold_ns;

    goasc_analog analog (.*);

    initial begin
        if (!$value$plusargs("start=%f", start) || !$value$plusargs("hold_ns=%f", hold_ns))
            $fatal(1, "give +start=VOLTS and +hold_ns=NS");
        wait (analog.loaded);
        #10;

        // both nodes charged to the start, as after lock there
        analog.advance($realtime);
        analog.v1    = start;
        analog.vctrl = start;

        preset_en = 1;
        #(hold_ns);
        analog.advance($realtime);
        $display("v1_release = %.5f", analog.v1);
        $display("vctrl_release = %.5f", analog.vctrl);
        $finish;
    end

endmodule
