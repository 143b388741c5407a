// Self-checking testbench for ref_monitor.
`timescale 1ns/1ps
module tb_ref_monitor;

    logic ref_clk   = 1'b0;
    logic fb_clk    = 1'b0;
    logic ref_rst_n = 1'b0;
    logic fb_rst_n  = 1'b0;
    logic arm       = 1'b0;
    logic ack       = 1'b0;
    logic ref_lost;

    bit  ref_running = 1'b1;
    real fb_period   = 20.0;
    real fb_delay    = 0.2;     // fb_clk behind ref_clk at the next alignment
    bit  realign     = 1'b1;
    real wobble      = 0.0;     // peak change of the fb_clk period, ns, over 1250 cycles
    int  fb_count    = 0;
    real ratio_of_ref [6] = '{0.6, 0.8, 0.97, 1.03, 1.25, 1.7};

    ref_monitor dut (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .fb_clk    (fb_clk),
        .fb_rst_n  (fb_rst_n),
        .arm       (arm),
        .ack       (ack),
        .ref_lost  (ref_lost)
    );

    `include "checks.svh"

    always begin
        #10;
        if (ref_running)
            ref_clk = ~ref_clk;
    end

    // fb_clk runs free. At a period of 20 ns, aligned once to a reference edge,
    // it stays in lock and keeps running when the reference stops. Its period
    // can move as a triangle of 1250 cycles.
    always begin
        real period;
        if (realign) begin
            @(posedge ref_clk);
            #(fb_delay < 0.0 ? fb_delay + 20.0 : fb_delay);
            realign = 1'b0;
        end
        period = fb_period + wobble * (2.0 * ((fb_count % 1250) < 625 ? (fb_count % 1250) : 1250 - (fb_count % 1250)) / 625.0 - 1.0);
        fb_clk = 1'b1;
        #(period / 2.0) fb_clk = 1'b0;
        #(period / 2.0);
        fb_count++;
    end

    // A run of fb_clk cycles with the reference running must raise no flag.
    task automatic quiet_run(input string name, input int cycles);
        int raised = 0;
        @(negedge ref_clk);
        arm = 1'b1;
        repeat (cycles) begin
            @(posedge fb_clk);
            #0.01 if (ref_lost) raised++;
        end
        check(raised == 0, $sformatf("%s: no false loss in %0d cycles", name, cycles));
        release_flag();
    endtask

    // The reference stops after its edge at a chosen offset; the flag must rise
    // within 8 fb_clk cycles of the first missing edge.
    task automatic stop_run(input string name, input real offset);
        int cycles;
        @(negedge ref_clk);
        arm = 1'b1;
        repeat (50) @(posedge ref_clk);
        #(offset) ref_running = 1'b0;
        #(20.0 - offset);               // the first missing rising edge
        cycles = 0;
        while (!ref_lost && cycles < 40) begin
            @(posedge fb_clk);
            #0.01 cycles++;
        end
        check(ref_lost && cycles <= 8, $sformatf("%s: loss flagged in %0d fb_clk cycles", name, cycles));
        $display("%s: loss flagged in %0d fb_clk cycles", name, cycles);
        repeat (20) @(posedge fb_clk);
        check(ref_lost, $sformatf("%s: flag held while the reference is absent", name));
        ref_running = 1'b1;
        release_flag();
    endtask

    // The reference side drops arm and acknowledges; the flag then clears.
    task automatic release_flag();
        @(negedge ref_clk);
        arm = 1'b0;
        ack = ref_lost;
        repeat (6) @(negedge ref_clk);
        ack = 1'b0;
        repeat (4) @(negedge ref_clk);
    endtask

    initial begin
        #35 ref_rst_n = 1'b1;
        fb_rst_n = 1'b1;

        // LOCKED, ACROSS THE TRACKING LAG
        for (int k = 0; k < 6; k++) begin
            fb_delay = -0.3 + 0.25 * k;
            realign  = 1'b1;
            quiet_run($sformatf("locked, fb_clk %.2f ns late", fb_delay), 5000);
        end

        // FREE RUNNING DURING ACQUISITION
        for (int k = 0; k < 6; k++) begin
            fb_period = 20.0 / ratio_of_ref[k];
            wobble    = 0.0085 * fb_period;
            quiet_run($sformatf("fb_clk at %.2f of ref_clk with the spread", ratio_of_ref[k]), 5000);
        end
        wobble = 0.0;

        // STOPPED REFERENCE
        fb_period = 20.0;
        fb_delay  = 0.2;
        for (int k = 0; k < 4; k++) begin
            realign = 1'b1;
            stop_run($sformatf("locked, stop %0d ns after a rising edge", 3 * k), 3.0 * k);
        end
        fb_period = 20.0 / 1.03;
        stop_run("free running at 1.03 of ref_clk", 7.0);

        // NOT ARMED
        begin
            int raised;
            raised = 0;
            arm    = 1'b0;
            @(posedge ref_clk);
            ref_running = 1'b0;
            repeat (40) begin
                @(posedge fb_clk);
                #0.01 if (ref_lost) raised++;
            end
            ref_running = 1'b1;
            check(raised == 0, "no flag while disarmed");
        end

        // ACK WHILE ARMED
        @(negedge ref_clk);
        arm = 1'b1;
        repeat (20) @(posedge ref_clk);
        ref_running = 1'b0;
        repeat (20) @(posedge fb_clk);
        ref_running = 1'b1;
        ack = 1'b1;
        repeat (10) @(posedge fb_clk);
        check(ref_lost, "ack with arm still high does not clear the flag");
        arm = 1'b0;
        repeat (10) @(posedge fb_clk);
        check(!ref_lost, "ack with arm low clears the flag");
        ack = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
