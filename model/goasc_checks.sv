// Immediate assertions on goasc_ctrl's outputs and on the spread of each triangle period in lock.
`timescale 1ns/1fs
module goasc_checks #(
    parameter int  WINDOW      = 25,        // reference cycles a frequency window
    parameter real SPREAD_LOW  = 0.75,      // %
    parameter real SPREAD_HIGH = 0.95       // %
) (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        clk_out,
    input  logic        bias_en,
    input  logic        preset_en,
    input  logic        cp_en,
    input  logic        ring_en,
    input  logic        clk_en,
    input  logic        locked,
    input  logic        search_running,     // STATUS.search_running
    input  logic [28:0] ratio,              // RATIO, Q5.24
    input  logic        spread_en,          // CTRL
    input  logic        integer_mode,       // CTRL
    input  logic        hold,               // ramp holds the triangle at its top
    input  logic        at_top,             // triangle at its top, or spread off
    input  real         ref_period_ns
);

    // GATE AND LOCK
    // These outputs change only on rising clock edges, so both falling edges see
    // settled values, and a stopped reference still leaves fb_clk to sample.
    always @(negedge ref_clk or negedge fb_clk) begin
        if (rst_n === 1'b1) begin
            if (cp_en !== 1'b1 || search_running !== 1'b0)
                assert (clk_en === 1'b0)
                    else $error("clk_en %b with cp_en %b and search_running %b at %0.3f us",
                                clk_en, cp_en, search_running, $realtime / 1000.0);
            if (bias_en !== 1'b1 || ring_en !== 1'b1 || preset_en !== 1'b0)
                assert (clk_en === 1'b0)
                    else $error("clk_en %b with bias_en %b ring_en %b preset_en %b at %0.3f us",
                                clk_en, bias_en, ring_en, preset_en, $realtime / 1000.0);
            if (locked !== 1'b0)
                assert (clk_en === 1'b1)
                    else $error("locked %b with clk_en %b at %0.3f us", locked, clk_en, $realtime / 1000.0);
        end
    end

    // OUTPUT FREQUENCY WINDOWS
    // Mean output frequency over 25 reference cycles, from the first and last
    // rising edge inside the window.
    int      ref_count;
    int      edges;
    realtime window_start, first_edge, last_edge;

    initial begin
        ref_count = 0;
        edges     = 0;
    end

    always @(posedge clk_out) begin
        if (edges == 0)
            first_edge = $realtime;
        last_edge = $realtime;
        edges++;
    end

    always @(posedge ref_clk) begin
        if (ref_count == WINDOW) begin
            window_done(edges > 1 ? (edges - 1) / ((last_edge - first_edge) * 1.0e-9) : 0.0);
            ref_count = 0;
        end
        if (ref_count == 0) begin
            edges        = 0;
            window_start = $realtime;
        end
        ref_count++;
    end

    // TRIANGLE PERIODS
    // A period runs from one top of the triangle to the next and is judged only if
    // locked and clk_en stayed high, no ramp held the triangle, and RATIO and CTRL
    // kept their values throughout. A ramp, a relock, a drift step, integer mode or
    // the spread turned off therefore leave their periods unjudged.
    localparam int PERIOD_CYCLES = 1250;    // fb_clk cycles a triangle period

    bit      period_open;                   // a top has been seen
    bit      period_steady;
    bit      period_left_top;
    realtime period_start;
    int      period_cycles;
    real     period_bottom;                 // Hz, lowest whole window in the period
    int      period_windows;
    int      since_leave;                   // steady fb_clk cycles since the triangle left its top

    initial begin
        period_open   = 0;
        period_steady = 0;
        since_leave   = 0;
    end

    function automatic bit steady();
        return rst_n === 1'b1 && locked === 1'b1 && clk_en === 1'b1 && hold === 1'b0
            && spread_en === 1'b1 && integer_mode === 1'b0;
    endfunction

    always @(ratio, spread_en, integer_mode)
        period_steady = 0;

    always @(locked, clk_en, hold, rst_n)
        if (!steady())
            period_steady = 0;

    task automatic window_done(input real frequency);
        if (period_open && window_start >= period_start) begin
            period_windows++;
            if (frequency < period_bottom)
                period_bottom = frequency;
        end
    endtask

    // (f_cmd - f_bottom) / f_cmd over the period, f_cmd from RATIO
    task automatic judge_period();
        real f_cmd, spread;
        f_cmd  = ratio / 16777216.0 / (ref_period_ns * 1.0e-9);
        spread = period_windows > 0 ? 100.0 * (f_cmd - period_bottom) / f_cmd : 100.0;
        assert (period_cycles == PERIOD_CYCLES)
            else $error("triangle period of %0d fb_clk cycles in lock from %0.3f to %0.3f us, %0d expected",
                        period_cycles, period_start / 1000.0, $realtime / 1000.0, PERIOD_CYCLES);
        assert (period_windows > 0 && spread >= SPREAD_LOW && spread <= SPREAD_HIGH)
            else $error("spread %.4f %% over the triangle period from %0.3f to %0.3f us (%0d windows), %.2f to %.2f expected",
                        spread, period_start / 1000.0, $realtime / 1000.0, period_windows, SPREAD_LOW, SPREAD_HIGH);
    endtask

    always @(posedge fb_clk) begin
        period_cycles++;
        if (at_top === 1'b1) begin
            if (period_open && period_left_top && period_steady && steady())
                judge_period();
            period_open     = 1;
            period_steady   = steady();
            period_left_top = 0;
            period_start    = $realtime;
            period_cycles   = 0;
            period_bottom   = 1.0e12;
            period_windows  = 0;
        end else if (!period_left_top) begin
            period_left_top = 1;
            since_leave     = 0;
        end
        if (!steady()) begin
            period_steady = 0;
            since_leave   = 0;
        end

        // A triangle stopped at or away from its top starts no period.
        since_leave++;
        assert (since_leave <= PERIOD_CYCLES)
            else $error("no triangle period started for %0d fb_clk cycles in lock at %0.3f us",
                        since_leave, $realtime / 1000.0);
    end

endmodule
