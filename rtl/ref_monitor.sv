// Stopped-reference monitor clocked by fb_clk.
`default_nettype none
module ref_monitor #(
    parameter int QUIET = 4         // fb_clk cycles without a reference toggle
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    input  logic arm,               // ref_clk level, high in frequency lock
    input  logic ack,               // ref_clk level, seen ref_lost
    output logic ref_lost           // fb_clk register
);

    localparam int QUIET_WIDTH = $clog2(QUIET + 1);

    logic                   toggle;
    logic                   toggle_sync, toggle_last;
    logic                   arm_sync, ack_sync;
    logic [QUIET_WIDTH-1:0] quiet;

    // The toggle flop runs on the falling edge of ref_clk. In lock fb_clk rises
    // with ref_clk, so its samples fall half a reference period from each change
    // and a toggle is never missed through metastability.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    // FEEDBACK SIDE
    sync_bit toggle_sync_bit (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     (toggle),
        .q     (toggle_sync)
    );

    sync_bit arm_sync_bit (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     (arm),
        .q     (arm_sync)
    );

    sync_bit ack_sync_bit (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     (ack),
        .q     (ack_sync)
    );

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            if (!arm_sync || toggle_sync != toggle_last)
                quiet <= '0;
            else if (quiet != QUIET_WIDTH'(QUIET))
                quiet <= quiet + 1'b1;

            // The flag clears only once the reference side has dropped arm, so a
            // stale ack cannot cancel a new loss.
            if (arm_sync && toggle_sync == toggle_last && quiet == QUIET_WIDTH'(QUIET - 1))
                ref_lost <= 1'b1;
            else if (ack_sync && !arm_sync)
                ref_lost <= 1'b0;
        end
    end

endmodule
`default_nettype wire
