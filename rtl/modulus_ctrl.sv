// Divider modulus from the integer part and the modulator output, saturated to 6..24.
`default_nettype none
module modulus_ctrl #(
    parameter int          ALIGN   = 4,      // register stages of the modulator
    parameter logic [4:0]  M_RESET = 5'd20
) (
    input  logic              fb_clk,
    input  logic              rst_n,
    input  logic              integer_mode,
    input  logic [28:0]       ratio,         // Q5.24
    input  logic [4:0]        n_int,         // integer part of n_mod
    input  logic signed [3:0] y,
    output logic [4:0]        m,
    output logic              saturated
);

    localparam logic signed [6:0] M_MIN = 7'sd6;
    localparam logic signed [6:0] M_MAX = 7'sd24;

    logic [4:0]       int_pipe [ALIGN];
    logic [ALIGN:0]   primed;
    logic [5:0]       rounded;
    logic signed [6:0] raw;

    assign rounded = 6'((30'(ratio) + 30'h0080_0000) >> 24);

    // INTEGER PATH ALIGNMENT
    // Until the pipe holds real samples, the rounded ratio is launched, so
    // the divider never sees the reset contents of the pipe. The first entry
    // after reset is the reset value of n_mod, hence one edge more than ALIGN.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < ALIGN; i++)
                int_pipe[i] <= '0;
            primed <= '0;
        end else begin
            int_pipe[0] <= n_int;
            for (int i = 1; i < ALIGN; i++)
                int_pipe[i] <= int_pipe[i-1];
            primed <= {primed[ALIGN-1:0], 1'b1};
        end
    end

    // MODULUS SELECT
    assign raw = (integer_mode || !primed[ALIGN])
               ? $signed({1'b0, rounded})
               : $signed({2'b00, int_pipe[ALIGN-1]}) + $signed({{3{y[3]}}, y});

    // SATURATION AND LAUNCH
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            m         <= M_RESET;
            saturated <= 1'b0;
        end else if (raw < M_MIN) begin
            m         <= M_MIN[4:0];
            saturated <= 1'b1;
        end else if (raw > M_MAX) begin
            m         <= M_MAX[4:0];
            saturated <= 1'b1;
        end else begin
            m         <= raw[4:0];
            saturated <= 1'b0;
        end
    end

endmodule
`default_nettype wire
