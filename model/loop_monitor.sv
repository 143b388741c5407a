// Per-cycle log of the model: phase error, the modulator's accumulated error, vctrl and output edges.
`timescale 1ns/1fs
module loop_monitor #(
    parameter int LATENCY = 5               // fb_clk edges from an n_mod sample to its modulus launch
) (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        clk_out,
    input  logic        rst_n,              // fb_clk logic out of reset
    input  logic [4:0]  m,
    input  logic [28:0] n_mod,
    input  real         vctrl,
    input  real         vco_frequency,
    input  real         ref_period_ns
);

    string   cycle_name, modulus_name, edge_name;
    integer  cycle_file, modulus_file, edge_file;

    realtime last_ref;
    bit      ref_seen;
    longint  cycle;
    longint  error_q24;
    longint  error_history [2];             // error_q24 after the last two edges
    longint  base_q24;                      // taken off the sum for the residual
    logic [28:0] history [LATENCY];
    int      filled;

    real     phase_error;                   // s, reference edge minus feedback edge
    real     accumulated;                   // VCO periods, the sum that applies to this edge
    real     residual;                      // s, phase_error + T_vco * (accumulated - base)
    real     largest_residual;              // s, over the judged span
    bit      judging;                       // set by the top while lock is expected

    initial begin
        cycle_file   = 0;
        modulus_file = 0;
        edge_file    = 0;
        if ($value$plusargs("cycle_log=%s", cycle_name)) begin
            cycle_file = $fopen(cycle_name, "w");
            if (cycle_file == 0)
                $fatal(1, "cannot open %s", cycle_name);
            $fdisplay(cycle_file, "# time_s ref_minus_fb_s accumulated_vco_periods vctrl_v modulus");
        end
        if ($value$plusargs("modulus_log=%s", modulus_name)) begin
            modulus_file = $fopen(modulus_name, "w");
            if (modulus_file == 0)
                $fatal(1, "cannot open %s", modulus_name);
        end
        if ($value$plusargs("edge_log=%s", edge_name)) begin
            edge_file = $fopen(edge_name, "w");
            if (edge_file == 0)
                $fatal(1, "cannot open %s", edge_name);
        end
        ref_seen  = 0;
        cycle     = 0;
        error_q24 = 0;
        error_history = '{0, 0};
        base_q24  = 0;
        filled    = 0;
        judging   = 0;
        largest_residual = 0.0;
    end

    always @(posedge ref_clk) begin
        last_ref = $realtime;
        ref_seen = 1;
    end

    // MODULATOR ERROR
    // Same sum as the co-simulation log: each launched modulus less the n_mod
    // sample it belongs to, in Q24, written 1 ps after the edge.
    always @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            filled = 0;
        end else begin
            #0.001;
            error_history[1] = error_history[0];
            error_history[0] = error_q24;
            cycle = cycle + 1;
            if (filled < LATENCY)
                error_q24 = error_q24 + (longint'(m) << 24) - longint'(n_mod);
            else
                error_q24 = error_q24 + (longint'(m) << 24) - longint'(history[LATENCY-1]);
            if (modulus_file != 0)
                $fdisplay(modulus_file, "%0d %0d %0d", cycle, m, error_q24);
            for (int i = LATENCY - 1; i > 0; i--)
                history[i] = history[i-1];
            history[0] = n_mod;
            if (filled < LATENCY)
                filled = filled + 1;
        end
    end

    // PHASE ERROR
    // The feedback edge pairs with the nearer of the last reference edge and the
    // next one due. A period counts the modulus launched one edge before it, so the
    // edge now sees the sum as it stood two edges back (before this edge's update).
    always @(posedge fb_clk) begin
        realtime now;
        real     next_ref;
        now = $realtime;
        if (ref_seen && rst_n) begin
            next_ref    = last_ref + ref_period_ns;
            phase_error = ((now - last_ref < next_ref - now) ? last_ref - now : next_ref - now) * 1.0e-9;
            accumulated = real'(error_history[0]) / 16777216.0;
            residual    = phase_error + real'(error_history[0] - base_q24) / 16777216.0 / vco_frequency;
            if (judging && (residual > largest_residual || -residual > largest_residual))
                largest_residual = residual < 0 ? -residual : residual;
            if (cycle_file != 0)
                $fdisplay(cycle_file, "%.6e %.6e %.6f %.6f %0d", now * 1.0e-9, phase_error, accumulated, vctrl, m);
        end
    end

    always @(posedge clk_out)
        if (edge_file != 0)
            $fdisplay(edge_file, "%.6e", $realtime * 1.0e-9);

    final begin
        if (cycle_file != 0)   $fclose(cycle_file);
        if (modulus_file != 0) $fclose(modulus_file);
        if (edge_file != 0)    $fclose(edge_file);
    end

endmodule
