// Gate-level run of the routed goasc_ctrl in lock at 1.0 GHz, for the logic's power.
`timescale 1ns/1ps
module tb_power;

    localparam real F_REF     = 0.05;          // GHz
    localparam real RATIO     = 20.0;
    localparam real KVCO      = 0.3;           // 1/V, relative to the band frequency
    localparam real WINDOW_NS = 25000.0;       // one triangle period
    localparam real LOCK_BY_NS = 400000.0;

    logic        ref_clk    = 1'b0;
    logic        fb_clk     = 1'b0;
    logic        rst_n      = 1'b0;
    logic        test_mode  = 1'b0;
    logic        reg_we     = 1'b0;
    logic [2:0]  reg_addr   = 3'd0;
    logic [31:0] reg_wdata  = '0;
    logic        vctrl_low  = 1'b0;
    logic        vctrl_high = 1'b0;
    logic        duty_high  = 1'b0;

    wire  [31:0] reg_rdata;
    wire         bias_en, preset_en, cp_en, ring_en, clk_en, locked;
    wire  [5:0]  band;
    wire  [3:0]  trim;
    wire  [4:0]  m;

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

    // LOOP MODEL (tests/rtl/tb_goasc_ctrl.sv, at the written ratio)
    real vctrl       = 0.6;
    real duty_offset = -3.7;                   // percent, untrimmed duty less 50
    bit  phase_locked = 1'b0;

    // Lower half 0.40 GHz rising 4 % a code, upper half 15 % below code 31 and rising 2 % a code
    function automatic real band_ghz(input int code);
        if (code < 32)
            return 0.40 * (1.04 ** code);
        return 0.85 * 0.40 * (1.04 ** 31) * (1.02 ** (code - 32));
    endfunction

    function automatic real ring_ghz(input int code, input real v);
        return band_ghz(code) * (1.0 + KVCO * (v - 0.6));
    endfunction

    function automatic real vctrl_needed();
        return 0.6 + (RATIO * F_REF / band_ghz(band) - 1.0) / KVCO;
    endfunction

    always #10 ref_clk = ~ref_clk;

    // vctrl slews 1 mV a reference cycle toward the ring's point and locks within 0.5 mV
    always @(posedge ref_clk) begin
        real need;
        need = $isunknown(band) ? 0.6 : vctrl_needed();
        if (preset_en === 1'b1) begin
            vctrl = 0.6;
        end else if (cp_en === 1'b1) begin
            if (need > 1.15) need = 1.15;
            if (need < 0.05) need = 0.05;
            if (vctrl < need - 0.001)      vctrl = vctrl + 0.001;
            else if (vctrl > need + 0.001) vctrl = vctrl - 0.001;
            else                           vctrl = need;
        end
        phase_locked = cp_en === 1'b1 && vctrl == need;
        vctrl_low  <= vctrl < 0.4;
        vctrl_high <= vctrl > 0.8;
        duty_high  <= duty_offset + 1.2 * (real'(trim) - 8.0) > 0.0;
    end

    // DIVIDER OUTPUT: the reference 0.2 ns late in lock, else the ring divided by m
    always begin
        real period;
        if (ring_en !== 1'b1 || $isunknown(m) || $isunknown(band)) begin
            fb_clk = 1'b0;
            @(ref_clk);
        end else if (phase_locked) begin
            @(posedge ref_clk);
            #0.2 fb_clk = 1'b1;
            #10  fb_clk = 1'b0;
        end else begin
            period = real'(m) / ring_ghz(band, vctrl);
            fb_clk = 1'b1;
            #(period / 2.0) fb_clk = 1'b0;
            #(period / 2.0);
        end
    end

    task automatic write(input logic [2:0] address, input logic [31:0] value);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = value;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = 3'd2;                      // STATUS
    endtask

    string vcd_file;
    real   lock_ns;
    bit    in_window = 1'b0;
    int    m_changes = 0;                      // the modulator's work in the window

    always @(m) if (in_window) m_changes++;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file))
            vcd_file = "power.vcd";
        #95 rst_n = 1'b1;
        write(3'd0, 32'd335544320);            // RATIO 20.0 in Q5.24
        write(3'd1, 32'h3);                    // CTRL: enable, spread
        fork
            wait (locked === 1'b1);
            #(LOCK_BY_NS);
        join_any
        disable fork;
        if (locked !== 1'b1) begin
            $display("tb_power: no lock by %0.0f us (band %0d, vctrl %0.3f)", LOCK_BY_NS / 1000.0, band, vctrl);
            $fatal(1);
        end
        lock_ns = $realtime;
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        in_window = 1'b1;
        #(WINDOW_NS);
        $dumpflush;
        if (locked !== 1'b1 || $isunknown(m)) begin
            $display("tb_power: lock lost or m unknown in the window");
            $fatal(1);
        end
        if (m_changes < 100) begin
            $display("tb_power: m changed only %0d times in the window, the modulator is not running", m_changes);
            $fatal(1);
        end
        $display("tb_power: locked at %0.1f us on band %0d, vcd from %0.1f to %0.1f us, m changed %0d times",
                 lock_ns / 1000.0, band, lock_ns / 1000.0, $realtime / 1000.0, m_changes);
        $finish;
    end

endmodule
