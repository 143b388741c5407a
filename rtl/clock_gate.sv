// Clock gate of a latch, open while the clock is low, and an AND.
`default_nettype none
module clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,        // set up before the rising edge it lets through
    output logic gated_clk
);

    logic enable_held;

`ifdef SYNTHESIS
    // Built of two kit cells because the platform keeps its integrated gate (sg13g2_lgcp_1) out
    // of the flow. The latch holds the enable while the clock is high, so the AND never glitches.
    sg13g2_dllrq_1 latch (
        .D       (enable),
        .GATE_N  (clk),
        .RESET_B (rst_n),
        .Q       (enable_held)
    );
    sg13g2_and2_1 gate (
        .A (clk),
        .B (enable_held),
        .X (gated_clk)
    );
`else
    always_latch begin
        if (!rst_n)
            enable_held = 1'b0;
        else if (!clk)
            enable_held = enable;
    end

    // The clock passes in reset, so that a register whose reset starts low, with no edge for
    // its process to wake on, still takes its reset value in simulation. The cells stop it, and
    // their registers reset without a clock.
    assign gated_clk = clk & (enable_held || !rst_n);
`endif

endmodule
`default_nettype wire
