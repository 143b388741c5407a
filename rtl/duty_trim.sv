// Duty trim by successive approximation on the sensor's duty_high.
`default_nettype none
module duty_trim #(
    parameter int         WAIT       = 16,      // ref_clk cycles for the buffer and sensor on each code
    parameter logic [3:0] TRIM_RESET = 4'd8
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,          // low aborts a trim
    input  logic       start,
    input  logic       duty_high,
    input  logic       load,
    input  logic [3:0] load_value,
    output logic [3:0] trim,
    output logic       running,
    output logic       done             // pulse
);

    localparam int WAIT_WIDTH = $clog2(WAIT + 1);

    logic [WAIT_WIDTH-1:0] wait_count;
    logic [3:0]            kept;
    logic [1:0]            bit_index;

    // Idle with no command and no pulse to clear, the registers hold, so their clock stops.
    logic trim_clk;

    clock_gate trim_gate (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .enable    (running || start || load || done),
        .gated_clk (trim_clk)
    );

    // A higher code lengthens the high phase, so a trial is kept while duty_high is low.
    always_ff @(posedge trim_clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            kept       <= '0;
            bit_index  <= '0;
            trim       <= TRIM_RESET;
            running    <= 1'b0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;
            if (running && !enable) begin
                running <= 1'b0;
            end else if (!running) begin
                if (start) begin
                    running    <= 1'b1;
                    kept       <= '0;
                    bit_index  <= 2'd3;
                    trim       <= 4'b1000;
                    wait_count <= WAIT_WIDTH'(WAIT);
                end else if (load) begin
                    trim <= load_value;
                end
            end else if (wait_count != '0) begin
                wait_count <= wait_count - 1'b1;
            end else if (bit_index != 2'd0) begin
                bit_index  <= bit_index - 2'd1;
                kept       <= duty_high ? kept : trim;
                trim       <= (duty_high ? kept : trim) | (4'd1 << (bit_index - 2'd1));
                wait_count <= WAIT_WIDTH'(WAIT);
            end else begin
                running <= 1'b0;
                done    <= 1'b1;
                trim    <= duty_high ? kept : trim;
            end
        end
    end

endmodule
`default_nettype wire
