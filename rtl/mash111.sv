// Third-order MASH 1-1-1 modulator with 24-bit accumulators.
`default_nettype none
module mash111 (
    input  logic              fb_clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [23:0]       frac,     // Q0.24
    output logic signed [3:0] y         // -3 to +4
);

    // Each stage adds the registered residue of the stage before it, so one
    // 24-bit adder sits in every path. The carries are lined up by delaying
    // c1 two cycles and c2 one, and y leaves four register stages after its
    // fraction enters. The integer part must pass four registers as well.
    logic [23:0] sum1, sum2, sum3;
    logic [24:0] next1, next2, next3;
    logic        carry1, carry2, carry3;
    logic        carry1_d1, carry1_d2;
    logic        carry2_d1, carry2_d2;
    logic        carry3_d1, carry3_d2;
    logic signed [3:0] combined;

    assign next1 = {1'b0, sum1} + {1'b0, frac};
    assign next2 = {1'b0, sum2} + {1'b0, sum1};
    assign next3 = {1'b0, sum3} + {1'b0, sum2};

    // ACCUMULATORS
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1   <= '0;
            sum2   <= '0;
            sum3   <= '0;
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            carry3 <= 1'b0;
        end else if (!enable) begin
            sum1   <= '0;
            sum2   <= '0;
            sum3   <= '0;
            carry1 <= 1'b0;
            carry2 <= 1'b0;
            carry3 <= 1'b0;
        end else begin
            {carry1, sum1} <= next1;
            {carry2, sum2} <= next2;
            {carry3, sum3} <= next3;
        end
    end

    // CARRY ALIGNMENT
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            carry1_d1 <= 1'b0;
            carry1_d2 <= 1'b0;
            carry2_d1 <= 1'b0;
            carry2_d2 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
        end else if (!enable) begin
            carry1_d1 <= 1'b0;
            carry1_d2 <= 1'b0;
            carry2_d1 <= 1'b0;
            carry2_d2 <= 1'b0;
            carry3_d1 <= 1'b0;
            carry3_d2 <= 1'b0;
        end else begin
            carry1_d1 <= carry1;
            carry1_d2 <= carry1_d1;
            carry2_d1 <= carry2;
            carry2_d2 <= carry2_d1;
            carry3_d1 <= carry3;
            carry3_d2 <= carry3_d1;
        end
    end

    // NOISE CANCELLATION
    // y = c1'' + (c2' - c2'') + (c3 - 2 c3' + c3'')
    assign combined = $signed({3'b000, carry1_d2})
                    + $signed({3'b000, carry2_d1}) - $signed({3'b000, carry2_d2})
                    + $signed({3'b000, carry3})    - $signed({2'b00, carry3_d1, 1'b0})
                    + $signed({3'b000, carry3_d2});

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n)
            y <= '0;
        else if (!enable)
            y <= '0;
        else
            y <= combined;
    end

endmodule
`default_nettype wire
