// Register block on ref_clk: RATIO, CTRL, STATUS, BAND and TRIM.
`default_nettype none
module goasc_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    input  logic        locked,
    input  logic        busy,
    input  logic        cal_failed,
    input  logic        search_running,
    input  logic        drift_step,
    input  logic        end_flag,
    input  logic        ref_lost,
    input  logic [5:0]  band,
    input  logic [3:0]  trim,
    output logic [28:0] ratio,          // Q5.24
    output logic        enable,
    output logic        spread_en,
    output logic        integer_mode,
    output logic        table_mode,     // calibrate a table of every band
    output logic        ratio_write,    // pulse, accepted write
    output logic        ctrl_write,     // pulse
    output logic        band_write,     // pulse, test mode
    output logic        trim_write,     // pulse, test mode
    output logic        status_read     // STATUS is loaded into reg_rdata on this edge
);

    // ADDRESSES
    localparam logic [2:0] RATIO  = 3'd0;
    localparam logic [2:0] CTRL   = 3'd1;
    localparam logic [2:0] STATUS = 3'd2;
    localparam logic [2:0] BAND   = 3'd3;
    localparam logic [2:0] TRIM   = 3'd4;

    // 9.915 rounded up and 20.0 in Q5.24
    localparam logic [31:0] RATIO_MIN   = 32'd166346097;
    localparam logic [31:0] RATIO_MAX   = 32'd335544320;
    localparam logic [28:0] RATIO_RESET = 29'd335544320;

    logic write_refused;
    logic ratio_ok, accepted;

    assign ratio_ok = reg_wdata >= RATIO_MIN && reg_wdata <= RATIO_MAX;

    always_comb begin
        case (reg_addr)
            RATIO:       accepted = ratio_ok;
            CTRL:        accepted = 1'b1;
            BAND, TRIM:  accepted = test_mode;
            default:     accepted = 1'b0;
        endcase
    end

    // WRITE STROBES
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_write <= 1'b0;
            ctrl_write  <= 1'b0;
            band_write  <= 1'b0;
            trim_write  <= 1'b0;
        end else begin
            ratio_write <= reg_we && accepted && reg_addr == RATIO;
            ctrl_write  <= reg_we && reg_addr == CTRL;
            band_write  <= reg_we && accepted && reg_addr == BAND;
            trim_write  <= reg_we && accepted && reg_addr == TRIM;
        end
    end

    // WRITTEN REGISTERS
    logic write_clk;

    clock_gate write_gate (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .enable    (reg_we),
        .gated_clk (write_clk)
    );

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio         <= RATIO_RESET;
            enable        <= 1'b0;
            spread_en     <= 1'b0;
            integer_mode  <= 1'b0;
            table_mode    <= 1'b0;
            write_refused <= 1'b0;
        end else begin
            write_refused <= !accepted;
            if (accepted && reg_addr == RATIO)
                ratio <= reg_wdata[28:0];
            if (reg_addr == CTRL) begin
                enable       <= reg_wdata[0];
                spread_en    <= reg_wdata[1];
                integer_mode <= reg_wdata[2];
                table_mode   <= reg_wdata[3];
            end
        end
    end

    // READS
    // The address is the only read strobe there is, so drift_step clears on the
    // same edge that loads it into reg_rdata.
    assign status_read = !reg_we && reg_addr == STATUS;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                RATIO:   reg_rdata <= {3'b000, ratio};
                CTRL:    reg_rdata <= {28'd0, table_mode, integer_mode, spread_en, enable};
                STATUS:  reg_rdata <= {24'd0, ref_lost, end_flag, write_refused, drift_step,
                                       search_running, cal_failed, busy, locked};
                BAND:    reg_rdata <= {26'd0, band};
                TRIM:    reg_rdata <= {28'd0, trim};
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
`default_nettype wire
