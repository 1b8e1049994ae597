// Bench control for dapcdc conversions without the sequencer: a wake-up from
// power-down as dapcdc_seq times it, then one conversion (offset, reference and
// sensor phase) for each sensor value, or, with +shared=1, one offset and one
// reference phase followed by one sensor phase for each value. With
// +phases=2 it runs the offset and reference phases alone. Each phase
// resets and resamples for 3 us, and its run ends at the N-th phi1 rise that
// follows the forced one, so no run window has to be guessed for a corner.
// The reset follows the run's end by about 1 us.
// The deck maps the sensor index to a capacitance, delays reset and run by
// one sequencer clock after the hold switches open, and stops at done.

`timescale 1ns / 1ps

module dapcdc_bench_ctl (
    input  logic [1:0]  in,
    output logic [11:0] out
);

    // in clocks of the 1 MHz bench clock
    localparam int POWER_UP = 1;
    localparam int WAKE = 16;
    localparam int PREP = 3;

    logic       clk, phi;
    logic       pd, rst, smp, run, sel_ref, sel_x, done, clock_on;
    logic [3:0] sensor;
    int         periods, sensors, shared, phases;

    assign {clk, phi} = in;
    assign out = {pd, rst, smp, run, sel_ref, sel_x, sensor, done, clock_on};

    task automatic phase(input logic reference, input logic sensing, input int index);
        sel_ref = reference;
        sel_x   = sensing;
        sensor  = 4'(index);
        rst     = 1'b1;
        smp     = 1'b1;
        repeat (PREP) @(posedge clk);
        smp = 1'b0;
        rst = 1'b0;
        run = 1'b1;

        // The bench clock stops while the loop runs, so that the solver sees
        // no event but the loop's own. A loop that stops leaves the run open
        // to the end of the transient, and the measurement then finds too
        // few phases.
        clock_on = 1'b0;
        repeat (periods + 1) @(posedge phi);
        clock_on = 1'b1;

        // The drive falls with run, and the reset follows on the first bench
        // clock edge, about 1 us later, as dapcdc_seq settles for 32 clocks.
        run     = 1'b0;
        sel_ref = 1'b0;
        sel_x   = 1'b0;
        @(posedge clk);
        rst     = 1'b1;
        smp     = 1'b1;
    endtask

    initial begin
        pd      = 1'b1;
        rst     = 1'b1;
        smp     = 1'b1;
        run     = 1'b0;
        sel_ref = 1'b0;
        sel_x   = 1'b0;
        sensor  = '0;
        done    = 1'b0;
        clock_on = 1'b1;
        if (!$value$plusargs("periods=%d", periods))
            periods = 4;
        if (!$value$plusargs("sensors=%d", sensors))
            sensors = 1;
        if (!$value$plusargs("shared=%d", shared))
            shared = 0;
        if (!$value$plusargs("phases=%d", phases))
            phases = 3;

        repeat (POWER_UP) @(posedge clk);
        pd = 1'b0;
        repeat (WAKE) @(posedge clk);

        for (int k = 0; k < sensors; k++) begin
            if (!shared || k == 0) begin
                phase(1'b0, 1'b0, k);
                phase(1'b1, 1'b0, k);
            end
            if (phases > 2)
                phase(1'b0, 1'b1, k);
        end
        $display("phases_done_ns = %0.3f", $realtime);
        done = 1'b1;
    end

endmodule
