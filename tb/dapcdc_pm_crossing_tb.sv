// Crossing law of the model: a 10 mV step in series with the comparator's
// input, held across one inner crossing of a reference part, against the same
// part without it. Prints the crossing's shift, the part's shift and their
// ratio, once for a crossing that the step delays and once for one it advances.

`timescale 1ns / 1ps

module dapcdc_pm_crossing_tb;

    localparam real    CLOCK_NS = 31.25;
    localparam real    STEP_V = 10e-3;
    localparam integer CROSSINGS = 8;
    // the step is set this long after the crossing before, and cleared this
    // long after the stepped one, both after the blanking and well before
    // the next crossing
    localparam real    HOLD_LEAD_NS = 400.0;

    logic pd_a = 1'b1;
    logic rst_a = 1'b1;
    logic smp_a = 1'b1;
    logic run_a = 1'b0;
    logic sel_ref_a = 1'b1;
    logic sel_x_a = 1'b0;
    logic phi;

    dapcdc_pm pm (.pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a, .phi);

    // run edge and crossing times, ns, of the part without the step (0) and
    // of the stepped part (1)
    real times [2][CROSSINGS + 1];

    // one part as the sequencer runs it, with the step held across crossing
    // number held (none for 0)
    task automatic run_part(input integer held);
        integer part;
        part = (held > 0) ? 1 : 0;
        rst_a = 1'b1;
        smp_a = 1'b1;
        #(95 * CLOCK_NS) smp_a = 1'b0;
        #(CLOCK_NS) rst_a = 1'b0;
        run_a = 1'b1;
        wait (phi);
        times[part][0] = $realtime;
        for (int k = 1; k <= CROSSINGS; k++) begin
            @(phi);
            times[part][k] = $realtime;
            if (k == held - 1)
                #(HOLD_LEAD_NS) pm.v_in = STEP_V;
            if (k == held)
                #(HOLD_LEAD_NS) pm.v_in = 0.0;
        end
        run_a = 1'b0;
        #(32 * CLOCK_NS);
    endtask

    task automatic compare(input integer held);
        real crossing_shift, part_shift, other;
        run_part(held);
        crossing_shift = (times[1][held] - times[1][0]) - (times[0][held] - times[0][0]);
        part_shift = (times[1][CROSSINGS] - times[1][0]) - (times[0][CROSSINGS] - times[0][0]);
        for (int k = 1; k <= CROSSINGS; k++) begin
            other = (times[1][k] - times[1][k - 1]) - (times[0][k] - times[0][k - 1]);
            $display("crossing %0d held, half period %0d moved %0.3f ns", held, k, other);
        end
        if (crossing_shift > -1.0 && crossing_shift < 1.0)
            $fatal(1, "crossing %0d moved by %0.3f ns, the step had no effect", held,
                   crossing_shift);
        $display("crossing_shift_ns = %0.3f", crossing_shift);
        $display("part_shift_ns = %0.3f", part_shift);
        $display("carry_ratio = %0.4f", part_shift / crossing_shift);
    endtask

    initial begin
        #(4 * CLOCK_NS) pd_a = 1'b0;
        #(512 * CLOCK_NS);
        run_part(0);

        // the fourth crossing ends a phi2 half period, in which VINT falls
        // and the step delays it; the third ends phi1 and is advanced
        compare(4);
        compare(3);
        $finish;
    end

endmodule
