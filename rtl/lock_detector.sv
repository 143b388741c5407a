// Frequency lock from back-to-back counts of fb_clk over windows of ref_clk.
`default_nettype none
module lock_detector #(
    parameter int WINDOW         = 128,     // ref_clk cycles, also the expected count
    parameter int CONFIRM        = 4,       // good windows in a row for lock
    parameter int SHORT          = 32,      // ref_clk cycles of a window in a fast relock
    parameter int SHORT_CONFIRM  = 3,
    parameter int SUM_TOLERANCE  = 2,       // counts, summed over the short windows
    parameter int TOLERANCE      = 1,       // counts, to confirm lock
    parameter int LOSS_TOLERANCE = 2,       // counts, to lose it
    parameter int WIDTH          = 12
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             fast,          // confirm lock over short windows
    output logic             in_lock,
    output logic             lost,          // pulse
    output logic             window_done,   // pulse, one for each window judged
    output logic             count_start,
    output logic             count_short,
    output logic             count_abort,
    input  logic             count_busy,
    input  logic             count_done,
    input  logic             count_timeout,
    input  logic [WIDTH-1:0] count
);

    localparam int STREAK_WIDTH = $clog2((CONFIRM > SHORT_CONFIRM ? CONFIRM : SHORT_CONFIRM) + 1);
    localparam logic signed [WIDTH:0] CLOSE = (WIDTH + 1)'(TOLERANCE);
    localparam logic signed [WIDTH:0] NEAR  = (WIDTH + 1)'(LOSS_TOLERANCE);
    localparam logic signed [WIDTH:0] TOTAL = (WIDTH + 1)'(SUM_TOLERANCE);

    logic                    owned;             // the window in flight started under this enable
    logic                    in_short;          // the window in flight is short
    logic [STREAK_WIDTH-1:0] streak;
    logic signed [WIDTH:0]   error, total, sum;
    logic                    close, near, sum_close, confirmed;

    assign error = $signed({1'b0, count}) - $signed((WIDTH + 1)'(in_short ? SHORT : WINDOW));
    assign close = !count_timeout && error <= CLOSE && error >= -CLOSE;
    assign near  = !count_timeout && error <= NEAR && error >= -NEAR;

    // A short window alone passes a ring up to two counts in 32 off, so the streak
    // of short windows must also hold its summed error. Each window has its own
    // edge ambiguity of one count, so the sum cannot be held to one count.
    assign sum       = total + error;
    assign sum_close = sum <= TOTAL && sum >= -TOTAL;
    assign confirmed = in_short ? streak == STREAK_WIDTH'(SHORT_CONFIRM - 1) && sum_close
                                : streak == STREAK_WIDTH'(CONFIRM - 1);

    assign count_start = enable && !count_busy;
    assign count_short = fast && !in_lock;
    assign count_abort = !enable;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            owned       <= 1'b0;
            in_short    <= 1'b0;
            streak      <= '0;
            total       <= '0;
            in_lock     <= 1'b0;
            lost        <= 1'b0;
            window_done <= 1'b0;
        end else begin
            lost        <= 1'b0;
            window_done <= 1'b0;
            if (!enable) begin
                owned   <= 1'b0;
                streak  <= '0;
                total   <= '0;
                in_lock <= 1'b0;
            end else begin
                if (count_start) begin
                    owned    <= 1'b1;
                    in_short <= count_short;
                end
                if (count_done && owned) begin
                    window_done <= 1'b1;
                    if (in_lock) begin
                        if (!near) begin
                            in_lock <= 1'b0;
                            lost    <= 1'b1;
                            streak  <= '0;
                            total   <= '0;
                        end
                    end else if (!close) begin
                        streak <= '0;
                        total  <= '0;
                    end else if (confirmed) begin
                        in_lock <= 1'b1;
                        streak  <= '0;
                        total   <= '0;
                    end else if (in_short && streak == STREAK_WIDTH'(SHORT_CONFIRM - 1)) begin
                        // Summed error too large: start a new streak with this window
                        streak <= STREAK_WIDTH'(1);
                        total  <= error;
                    end else begin
                        streak <= streak + 1'b1;
                        total  <= in_short ? sum : '0;
                    end
                end
            end
        end
    end

endmodule
`default_nettype wire
