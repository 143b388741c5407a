// Feedback-clock logic for d_cosim, with a log of the modulus sequence.
`timescale 1ns/1ps
module goasc_fb_cosim #(
    parameter logic [28:0] RATIO        = 29'd20 << 24,   // Q5.24
    parameter bit          SPREAD       = 1'b1,
    parameter bit          INTEGER_MODE = 1'b0,
    parameter              LOG_FILE     = "modulus.log"   // +modulus_log+NAME overrides
) (
    input  wire [1:0] in,            // {rst_n, fb_clk}
    output wire [4:0] m
);

    // The launched modulus belongs to the n_mod sample registered this many
    // fb_clk edges earlier. The goasc_fb testbench holds the same number and
    // fails if the pipeline moves.
    localparam int LATENCY = 5;

    localparam int ROUNDED = int'((RATIO + 29'h0080_0000) >> 24);
    localparam int START   = ROUNDED < 6 ? 6 : ROUNDED > 24 ? 24 : ROUNDED;

    wire        rst_n  = in[1];
    wire        fb_clk = in[0];
    wire        saturated;
    wire [28:0] n_mod;

    goasc_fb #(
        .M_RESET (5'(START))
    ) fb (
        .fb_clk       (fb_clk),
        .rst_n        (rst_n),
        .ratio        (RATIO),
        .spread_en    (SPREAD),
        .hold         (1'b0),
        .integer_mode (INTEGER_MODE),
        .m            (m),
        .saturated    (saturated),
        .n_mod        (n_mod),
        .at_top       ()
    );

    // LOG FILE
    string       log_name;
    integer      log_file;
    longint      cycle;
    longint      error_q24;
    logic [28:0] history [LATENCY];
    int          filled;

    // The plusarg takes '+' before the name because ngspice reads '=' inside
    // sim_args as a parameter assignment.
    initial begin
        if (!$value$plusargs("modulus_log+%s", log_name))
            log_name = LOG_FILE;
        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "cannot open %s", log_name);
        cycle     = 0;
        error_q24 = 0;
        filled    = 0;
    end

    // Each line: cycle, modulus launched, running sum of (m - n_mod) in Q24.
    // The line is written 1 ps after the edge, once the launch has settled.
    // While the pipe fills the target is the commanded ratio, and in integer
    // mode it is the rounded ratio.
    always @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            filled = 0;
        end else begin
            #0.001;
            cycle = cycle + 1;
            if (INTEGER_MODE)
                error_q24 = error_q24 + ((longint'(m) - longint'(ROUNDED)) << 24);
            else if (filled < LATENCY)
                error_q24 = error_q24 + (longint'(m) << 24) - longint'(RATIO);
            else
                error_q24 = error_q24 + (longint'(m) << 24) - longint'(history[LATENCY-1]);
            $fdisplay(log_file, "%0d %0d %0d", cycle, m, error_q24);
            $fflush(log_file);

            for (int i = LATENCY - 1; i > 0; i--)
                history[i] = history[i-1];
            history[0] = n_mod;
            if (filled < LATENCY)
                filled = filled + 1;
        end
    end

endmodule
