// Toggle handshake that carries the ratio word from ref_clk to fb_clk.
`default_nettype none
module ratio_cdc (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        fb_clk,
    input  logic        fb_rst_n,
    input  logic        send,           // ref_clk pulse
    input  logic [28:0] send_ratio,     // Q5.24
    input  logic        send_ramp,
    output logic        pending,        // ref_clk, a word not yet taken by fb_clk
    output logic        load,           // fb_clk pulse
    output logic [28:0] load_ratio,
    output logic        load_ramp
);

    localparam logic [28:0] RATIO_RESET = 29'd20 << 24;

    logic [29:0] word;              // held from the request toggle until its ack
    logic [29:0] queued_word;
    logic        queued;
    logic        request, acknowledge;
    logic        request_sync, request_last;
    logic        acknowledge_sync;

    // REFERENCE SIDE
    // A word sent while one is in flight waits, and only the newest one waits.
    sync_bit acknowledge_sync_bit (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    assign pending = (request != acknowledge_sync) || queued;

    logic send_clk;

    clock_gate send_gate (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .enable    (send || queued),
        .gated_clk (send_clk)
    );

    always_ff @(posedge send_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            word        <= {1'b0, RATIO_RESET};
            queued_word <= {1'b0, RATIO_RESET};
            queued      <= 1'b0;
            request     <= 1'b0;
        end else if (request != acknowledge_sync) begin
            if (send) begin
                queued_word <= {send_ramp, send_ratio};
                queued      <= 1'b1;
            end
        end else if (send) begin
            word    <= {send_ramp, send_ratio};
            request <= ~request;
            queued  <= 1'b0;
        end else if (queued) begin
            word    <= queued_word;
            request <= ~request;
            queued  <= 1'b0;
        end
    end

    // FEEDBACK SIDE
    sync_bit request_sync_bit (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    // A request toggle to take, or the load pulse to clear. acknowledge follows request_last.
    logic take_clk;

    clock_gate take_gate (
        .clk       (fb_clk),
        .rst_n     (fb_rst_n),
        .enable    (request_sync != request_last || load),
        .gated_clk (take_clk)
    );

    always_ff @(posedge take_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            request_last <= 1'b0;
            acknowledge  <= 1'b0;
            load         <= 1'b0;
            load_ratio   <= RATIO_RESET;
            load_ramp    <= 1'b0;
        end else begin
            request_last <= request_sync;
            acknowledge  <= request_sync;
            load         <= request_sync != request_last;
            if (request_sync != request_last) begin
                load_ratio <= word[28:0];
                load_ramp  <= word[29];
            end
        end
    end

endmodule
`default_nettype wire
