// Behavioural multi-modulus divider wrapped with the feedback-clock logic for d_cosim.
`timescale 1ns/1ps
module divider_model (
    input  wire [1:0] in,               // {rst_n, vco clock}
    output reg  [0:0] out               // fb_clk
);

    wire       rst_n = in[1];
    wire       clk   = in[0];
    wire [4:0] m;

    reg [4:0] count;
    reg [4:0] modulus;

    // Only one Icarus image can run in an ngspice process, so the logic lives here too.
    goasc_fb_cosim logic_under_test (
        .in ({rst_n, out[0]}),
        .m  (m)
    );

    initial begin
        count   = 5'd0;
        modulus = 5'd20;
        out     = 1'b0;
    end

    // The modulus present at the start of a period sets its length, so a value
    // launched on an output edge counts in the period after it. In reset the
    // output stays low, so no feedback edge comes ahead of the first reference edge.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out   <= 1'b0;
            count <= 5'd0;
        end else if (count == 5'd0) begin
            out     <= 1'b1;
            modulus <= m;
            count   <= m - 5'd1;
        end else begin
            count <= count - 5'd1;
            if (count == (modulus >> 1))
                out <= 1'b0;
        end
    end

endmodule
