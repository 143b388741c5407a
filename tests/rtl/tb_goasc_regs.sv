// Self-checking testbench for goasc_regs.
`timescale 1ns/1ps
module tb_goasc_regs;

    localparam logic [2:0] RATIO  = 3'd0;
    localparam logic [2:0] CTRL   = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] BAND   = 3'd3;
    localparam logic [2:0] TRIM   = 3'd4;

    localparam logic [31:0] RATIO_20  = 32'd335544320;
    localparam logic [31:0] RATIO_MIN = 32'd166346097;    // 9.915 rounded up

    logic        ref_clk   = 1'b0;
    logic        rst_n     = 1'b0;
    logic        test_mode = 1'b0;
    logic        reg_we    = 1'b0;
    logic [2:0]  reg_addr  = 3'd0;
    logic [31:0] reg_wdata = '0;
    logic [31:0] reg_rdata;
    logic [6:0]  flags     = '0;        // locked, busy, cal_failed, search_running, drift_step, end_flag, ref_lost
    logic [5:0]  band      = 6'd0;
    logic [3:0]  trim      = 4'd8;
    logic [28:0] ratio;
    logic        enable, spread_en, integer_mode;
    logic        ratio_write, ctrl_write, band_write, trim_write, status_read;

    int ratio_writes = 0, band_writes = 0, trim_writes = 0, ctrl_writes = 0;

    goasc_regs dut (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .test_mode      (test_mode),
        .reg_we         (reg_we),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .locked         (flags[0]),
        .busy           (flags[1]),
        .cal_failed     (flags[2]),
        .search_running (flags[3]),
        .drift_step     (flags[4]),
        .end_flag       (flags[5]),
        .ref_lost       (flags[6]),
        .band           (band),
        .trim           (trim),
        .ratio          (ratio),
        .enable         (enable),
        .spread_en      (spread_en),
        .integer_mode   (integer_mode),
        .ratio_write    (ratio_write),
        .ctrl_write     (ctrl_write),
        .band_write     (band_write),
        .trim_write     (trim_write),
        .status_read    (status_read)
    );

    always #10 ref_clk = ~ref_clk;

    always @(posedge ref_clk) begin
        ratio_writes += ratio_write;
        band_writes  += band_write;
        trim_writes  += trim_write;
        ctrl_writes  += ctrl_write;
    end

    `include "checks.svh"

    task automatic write(input logic [2:0] address, input logic [31:0] value);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = value;
        @(negedge ref_clk);
        reg_we   = 1'b0;
        reg_addr = RATIO;
        @(negedge ref_clk);
    endtask

    task automatic read(input logic [2:0] address, output logic [31:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        value    = reg_rdata;
        reg_addr = RATIO;
    endtask

    // One RATIO write: accepted or refused, and what is left behind
    task automatic ratio_case(input logic [31:0] value, input bit accept, input string name);
        logic [31:0] kept_value, read_value, status;
        int          writes;
        read(RATIO, kept_value);
        writes = ratio_writes;
        write(RATIO, value);
        read(RATIO, read_value);
        read(STATUS, status);
        if (accept)
            check(read_value == value && ratio_writes == writes + 1 && !status[5],
                  $sformatf("%s accepted", name));
        else
            check(read_value == kept_value && ratio_writes == writes && status[5],
                  $sformatf("%s refused", name));
    endtask

    initial begin
        logic [31:0] value;
        int          writes;

        #35 rst_n = 1'b1;

        // RESET VALUES
        read(RATIO, value);
        check(value == RATIO_20, "RATIO resets to 20.0");
        read(CTRL, value);
        check(value == 32'd0 && !enable, "CTRL resets to 0");
        read(TRIM, value);
        check(value == 32'd8, "TRIM reads 8");
        read(STATUS, value);
        check(value == 32'd0, "STATUS resets to 0");

        // RATIO RANGE
        ratio_case(32'd251658240, 1'b1, "RATIO 15.0");
        ratio_case(RATIO_MIN - 1, 1'b0, "RATIO one LSB under 9.915");
        check(dut.ratio == 29'd251658240, "refused write keeps 15.0");
        ratio_case(RATIO_MIN, 1'b1, "RATIO 9.915");
        ratio_case(RATIO_20 + 1, 1'b0, "RATIO one LSB over 20.0");
        ratio_case(RATIO_20, 1'b1, "RATIO 20.0");
        ratio_case(32'h2000_0000 | 32'd251658240, 1'b0, "RATIO 15.0 with bit 29 set");
        ratio_case(32'h8000_0000 | 32'd251658240, 1'b0, "RATIO 15.0 with bit 31 set");
        ratio_case(32'd0, 1'b0, "RATIO 0");

        // TEST MODE
        writes = band_writes;
        write(BAND, 32'd17);
        read(STATUS, value);
        check(band_writes == writes && value[5], "BAND refused outside test mode");
        writes = trim_writes;
        write(TRIM, 32'd3);
        check(trim_writes == writes, "TRIM refused outside test mode");
        test_mode = 1'b1;
        writes = band_writes;
        write(BAND, 32'd17);
        read(STATUS, value);
        check(band_writes == writes + 1 && !value[5], "BAND accepted in test mode");
        writes = trim_writes;
        write(TRIM, 32'd3);
        check(trim_writes == writes + 1, "TRIM accepted in test mode");
        test_mode = 1'b0;
        write(STATUS, 32'hff);
        read(STATUS, value);
        check(value[5], "STATUS is read only");

        // CTRL
        writes = ctrl_writes;
        write(CTRL, 32'h5);
        read(CTRL, value);
        check(value == 32'h5 && enable && !spread_en && integer_mode && ctrl_writes == writes + 1,
              "CTRL enable and integer mode");
        write(CTRL, 32'h2);
        check(!enable && spread_en && !integer_mode, "CTRL spread only");

        // READBACK
        band = 6'd45;
        trim = 4'd13;
        read(BAND, value);
        check(value == 32'd45, "BAND reads the band in use");
        read(TRIM, value);
        check(value == 32'd13, "TRIM reads the trim in use");
        for (int i = 0; i < 7; i++) begin
            flags = 7'd1 << i;
            read(STATUS, value);
            check(value == 32'(1 << (i < 5 ? i : i + 1)), $sformatf("STATUS flag %0d at bit %0d", i, i < 5 ? i : i + 1));
        end
        flags = '0;

        // READ STROBE
        @(negedge ref_clk);
        reg_addr = STATUS;
        #1 check(status_read, "status_read with STATUS addressed");
        reg_we = 1'b1;
        #1 check(!status_read, "no status_read on a write");
        reg_we   = 1'b0;
        reg_addr = RATIO;
        #1 check(!status_read, "no status_read on another address");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
