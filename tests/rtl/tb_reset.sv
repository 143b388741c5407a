// Reset test of goasc_ctrl from an unknown start.
`timescale 1ns/1ps
module tb_reset;

    logic        ref_clk    = 1'b0;
    logic        fb_clk     = 1'b0;
    logic        rst_n;                 // unknown until driven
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

    logic [52:0] outputs;
    logic [52:0] unknown = '0;          // bits found unknown at any check
    bit          ref_running = 1'b0;
    bit          fb_running  = 1'b0;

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

    assign outputs = {reg_rdata, bias_en, preset_en, cp_en, ring_en, clk_en, band, trim, m, locked};

    always #10   if (ref_running) ref_clk = ~ref_clk;
    always #1.43 if (fb_running)  fb_clk  = ~fb_clk;

    // Every bit that is X or Z counts once, whenever it was seen.
    task automatic sample(input string when);
        logic [52:0] bad;
        for (int i = 0; i < 53; i++)
            bad[i] = $isunknown(outputs[i]);
        if (bad != '0)
            $display("unknown output bits %b %s", bad, when);
        unknown |= bad;
    endtask

    initial begin
        // Reset with both clocks stopped, as at power-up with the ring off
        #1 rst_n = 1'b0;
        #5 sample("in reset, clocks stopped");

        // Reset with both clocks running
        ref_running = 1'b1;
        fb_running  = 1'b1;
        repeat (8) @(posedge ref_clk);
        sample("in reset, clocks running");

        // After release, with no command
        rst_n = 1'b1;
        for (int k = 0; k < 16; k++) begin
            @(posedge ref_clk);
            #1 sample($sformatf("%0d ref_clk cycles after release", k + 1));
        end

        // Release with fb_clk stopped
        rst_n = 1'b0;
        fb_running = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        for (int k = 0; k < 8; k++) begin
            @(posedge ref_clk);
            #1 sample($sformatf("%0d ref_clk cycles after release, fb_clk stopped", k + 1));
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
