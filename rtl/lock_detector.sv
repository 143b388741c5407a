// Frequency lock from back-to-back counts of fb_clk over windows of ref_clk.
`default_nettype none
module lock_detector #(
    parameter int WINDOW         = 128,     // ref_clk cycles, also the expected count
    parameter int CONFIRM        = 4,       // good windows in a row for lock
    parameter int TOLERANCE      = 1,       // counts, to confirm lock
    parameter int LOSS_TOLERANCE = 2,       // counts, to lose it
    parameter int WIDTH          = 12
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             enable,
    output logic             in_lock,
    output logic             lost,          // pulse
    output logic             window_done,   // pulse, one for each window judged
    output logic             count_start,
    input  logic             count_busy,
    input  logic             count_done,
    input  logic             count_timeout,
    input  logic [WIDTH-1:0] count
);

    localparam int STREAK_WIDTH = $clog2(CONFIRM + 1);
    localparam logic signed [WIDTH:0] CLOSE = (WIDTH + 1)'(TOLERANCE);
    localparam logic signed [WIDTH:0] NEAR  = (WIDTH + 1)'(LOSS_TOLERANCE);

    logic                    owned;             // the window in flight started under this enable
    logic [STREAK_WIDTH-1:0] streak;
    logic signed [WIDTH:0]   error;
    logic                    close, near;

    assign error = $signed({1'b0, count}) - $signed((WIDTH + 1)'(WINDOW));
    assign close = !count_timeout && error <= CLOSE && error >= -CLOSE;
    assign near  = !count_timeout && error <= NEAR && error >= -NEAR;

    assign count_start = enable && !count_busy;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            owned       <= 1'b0;
            streak      <= '0;
            in_lock     <= 1'b0;
            lost        <= 1'b0;
            window_done <= 1'b0;
        end else begin
            lost        <= 1'b0;
            window_done <= 1'b0;
            if (!enable) begin
                owned   <= 1'b0;
                streak  <= '0;
                in_lock <= 1'b0;
            end else begin
                if (count_start)
                    owned <= 1'b1;
                if (count_done && owned) begin
                    window_done <= 1'b1;
                    if (in_lock) begin
                        if (!near) begin
                            in_lock <= 1'b0;
                            lost    <= 1'b1;
                            streak  <= '0;
                        end
                    end else if (!close) begin
                        streak <= '0;
                    end else if (streak == STREAK_WIDTH'(CONFIRM - 1)) begin
                        in_lock <= 1'b1;
                    end else begin
                        streak <= streak + 1'b1;
                    end
                end
            end
        end
    end

endmodule
`default_nettype wire
