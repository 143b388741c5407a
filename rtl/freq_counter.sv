// Count of fb_clk edges over a window of ref_clk cycles.
`default_nettype none
module freq_counter #(
    parameter int WINDOW  = 256,    // ref_clk cycles
    parameter int SHORT   = 32,     // ref_clk cycles of a short window
    parameter int TIMEOUT = 64,     // ref_clk cycles after the window for the answer
    parameter int WIDTH   = 12
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             fb_clk,
    input  logic             fb_rst_n,
    input  logic             start,         // ref_clk pulse, ignored while busy
    input  logic             short_window,  // with start
    input  logic             abort,         // closes an open window early
    output logic             busy,
    output logic             done,          // ref_clk pulse
    output logic             timed_out,     // with done, fb_clk gave no answer
    output logic [WIDTH-1:0] count          // saturates at all ones
);

    localparam int TIMER_WIDTH = $clog2((WINDOW > TIMEOUT ? WINDOW : TIMEOUT) + 1);

    typedef enum logic [1:0] {IDLE, OPEN, WAIT} phase_t;

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   gate;
    logic                   answer_sync;
    logic                   answer_seen;

    logic                   gate_sync;
    logic                   gate_last;
    logic [WIDTH-1:0]       counter;
    logic [WIDTH-1:0]       held;           // stable when answer toggles
    logic                   answer;

    // REFERENCE SIDE
    sync_bit answer_sync_bit (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (answer),
        .q     (answer_sync)
    );

    assign busy = phase != IDLE;

    // Between windows, with no pulse to clear and no late answer to absorb, the registers hold.
    logic window_clk;

    clock_gate window_gate (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .enable    (phase != IDLE || start || done || answer_sync != answer_seen),
        .gated_clk (window_clk)
    );

    always_ff @(posedge window_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            gate        <= 1'b0;
            answer_seen <= 1'b0;
            done        <= 1'b0;
            timed_out   <= 1'b0;
            count       <= '0;
        end else begin
            done      <= 1'b0;
            timed_out <= 1'b0;
            case (phase)
                IDLE: begin
                    // A late answer to a window that timed out is absorbed here.
                    answer_seen <= answer_sync;
                    if (start) begin
                        phase <= OPEN;
                        gate  <= 1'b1;
                        timer <= short_window ? TIMER_WIDTH'(SHORT - 1) : TIMER_WIDTH'(WINDOW - 1);
                    end
                end
                OPEN: begin
                    answer_seen <= answer_sync;
                    if (timer == '0 || abort) begin
                        phase <= WAIT;
                        gate  <= 1'b0;
                        timer <= TIMER_WIDTH'(TIMEOUT - 1);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                default: begin
                    if (answer_sync != answer_seen) begin
                        answer_seen <= answer_sync;
                        phase       <= IDLE;
                        done        <= 1'b1;
                        count       <= held;
                    end else if (timer == '0) begin
                        phase     <= IDLE;
                        done      <= 1'b1;
                        timed_out <= 1'b1;
                        count     <= '0;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
            endcase
        end
    end

    // FEEDBACK SIDE
    sync_bit gate_sync_bit (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     (gate),
        .q     (gate_sync)
    );

    // Counting, or handing the count over on the window's end
    logic count_clk;

    clock_gate count_gate (
        .clk       (fb_clk),
        .rst_n     (fb_rst_n),
        .enable    (gate_sync || gate_last),
        .gated_clk (count_clk)
    );

    always_ff @(posedge count_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gate_last <= 1'b0;
            counter   <= '0;
            held      <= '0;
            answer    <= 1'b0;
        end else begin
            gate_last <= gate_sync;
            if (gate_sync) begin
                if (counter != '1)
                    counter <= counter + 1'b1;
            end else if (gate_last) begin
                held    <= counter;
                answer  <= ~answer;
                counter <= '0;
            end
        end
    end

endmodule
`default_nettype wire
