// Conversions of the model through dapcdc_seq for the model's benches: a row of
// sensor values (+cx_first_pf, +cx_step_pf, +cx_count), each converted
// +repeats times at N = 2^(nsel+1). Prints one line a conversion and the mean
// phi period of each phase of the first conversion. The model's parameters
// are its own plusargs.

`timescale 1ns / 1ps

module dapcdc_model_tb;

    localparam real CLOCK_NS = 31.25;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b1;
    logic        start = 1'b0;
    logic [2:0]  nsel;
    logic        phi;
    logic        ready, done, err;
    logic [19:0] count_off, count_ref, count_x;
    logic        pd_a, rst_a, smp_a, run_a, sel_ref_a, sel_x_a;

    always #(CLOCK_NS / 2) clk = ~clk;

    dapcdc_seq seq (
        .clk, .rst_n, .pd, .start, .nsel, .phi,
        .ready, .done, .err, .count_off, .count_ref, .count_x,
        .pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a
    );

    dapcdc_pm pm (.pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a, .phi);

    // phi periods of the first conversion, by phase
    real    period_sum [3];
    integer period_count [3];
    real    last_rise;
    logic   measuring = 1'b0;
    integer phase_index;

    always @(posedge run_a)
        last_rise = -1.0;

    always @(posedge phi) begin
        if (measuring && run_a) begin
            phase_index = sel_ref_a ? 1 : (sel_x_a ? 2 : 0);
            if (last_rise >= 0.0) begin
                period_sum[phase_index] += $realtime - last_rise;
                period_count[phase_index] += 1;
            end
            last_rise = $realtime;
        end
    end

    integer n, cx_count, repeats;
    real    cx_first, cx_step, cx;

    initial begin
        if (!$value$plusargs("nsel=%d", n)) n = 1;
        if (!$value$plusargs("cx_first_pf=%f", cx_first)) cx_first = 1.0;
        if (!$value$plusargs("cx_step_pf=%f", cx_step)) cx_step = 0.0;
        if (!$value$plusargs("cx_count=%d", cx_count)) cx_count = 1;
        if (!$value$plusargs("repeats=%d", repeats)) repeats = 1;
        nsel = 3'(n);
        for (int k = 0; k < 3; k++) begin
            period_sum[k] = 0.0;
            period_count[k] = 0;
        end

        // wake
        #(4 * CLOCK_NS) rst_n = 1'b1;
        #(4 * CLOCK_NS) pd = 1'b0;
        wait (ready);

        for (int value = 0; value < cx_count; value++) begin
            cx = cx_first + value * cx_step;
            pm.c_x = cx * 1e-12;
            for (int repeat_index = 0; repeat_index < repeats; repeat_index++) begin
                measuring = (value == 0 && repeat_index == 0);
                @(posedge clk) start = 1'b1;
                repeat (4) @(posedge clk);
                start = 1'b0;
                wait (done);
                $display("conversion %0.6f %0d %0d %0d %0d", cx, count_off, count_ref, count_x, err);
                repeat (8) @(posedge clk);
            end
        end

        for (int k = 0; k < 3; k++)
            if (period_count[k] > 0)
                $display("period %0d %0.6f", k, period_sum[k] / period_count[k]);
        $finish;
    end

endmodule
