// Feedback-clock logic: spread triangle, MASH 1-1-1 and the divider modulus.
`default_nettype none
module goasc_fb #(
    parameter logic [4:0] M_RESET = 5'd20
) (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic [28:0] ratio,          // Q5.24, commanded
    input  logic        spread_en,
    input  logic        hold,           // triangle to its top and held there
    input  logic        integer_mode,
    output logic [4:0]  m,
    output logic        saturated,
    output logic [28:0] n_mod,          // Q5.24, five edges ahead of m
    output logic        at_top
);

    // The modulus launched at an fb_clk edge belongs to the n_mod sample
    // registered five edges earlier: four modulator stages and the launch.
    localparam int MASH_STAGES = 4;

    logic signed [3:0] y;

    // TRIANGLE
    spread_triangle triangle (
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .spread_en (spread_en && !integer_mode),
        .hold      (hold),
        .ratio     (ratio),
        .n_mod     (n_mod),
        .at_top    (at_top)
    );

    // MODULATOR
    mash111 modulator (
        .fb_clk (fb_clk),
        .rst_n  (rst_n),
        .enable (!integer_mode),
        .frac   (n_mod[23:0]),
        .y      (y)
    );

    // MODULUS
    modulus_ctrl #(
        .ALIGN   (MASH_STAGES),
        .M_RESET (M_RESET)
    ) modulus (
        .fb_clk       (fb_clk),
        .rst_n        (rst_n),
        .integer_mode (integer_mode),
        .ratio        (ratio),
        .n_int        (n_mod[28:24]),
        .y            (y),
        .m            (m),
        .saturated    (saturated)
    );

endmodule
`default_nettype wire
