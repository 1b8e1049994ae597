// Reset test of dapcdc_seq: from power-up with every flop unknown, RST_N low
// must make every output known at once, with or without the clock, and the
// outputs must stay known through the wake-up, a conversion and a second
// reset in the middle of it. Prints each unknown output and their count.

`timescale 1ns / 1ps

module dapcdc_seq_reset_tb;

    localparam real CLOCK_NS = 31.25;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        pd;
    logic        start = 1'b0;
    logic [2:0]  nsel = 3'd1;
    logic        phi;
    logic        ready, done, err;
    logic [19:0] count_off, count_ref, count_x;
    logic        pd_a, rst_a, smp_a, run_a, sel_ref_a, sel_x_a;

    always #(CLOCK_NS / 2) if (clock_on) clk = ~clk;

    dapcdc_seq seq (
        .clk, .rst_n, .pd, .start, .nsel, .phi,
        .ready, .done, .err, .count_off, .count_ref, .count_x,
        .pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a
    );

    dapcdc_pm pm (.pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a, .phi);

    integer unknowns = 0;
    logic   watching = 1'b0;

    task automatic check(input string when);
        logic [68:0] outputs;
        outputs = {ready, done, err, count_off, count_ref, count_x, pd_a, rst_a, smp_a, run_a,
                   sel_ref_a, sel_x_a};
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 10)
                $display("unknown output %s: ready %b done %b err %b counts %h %h %h controls %b%b%b%b%b%b",
                         when, ready, done, err, count_off, count_ref, count_x, pd_a, rst_a,
                         smp_a, run_a, sel_ref_a, sel_x_a);
        end
    endtask

    always @(negedge clk)
        if (watching)
            check($sformatf("at %0.3f us", $realtime / 1000.0));

    initial begin
        // power-up: the inputs leave their unknown state with RST_N low
        #1;
        rst_n = 1'b0;
        pd = 1'b0;

        // reset with no clock
        #1 check("in reset before the clock starts");

        // reset with the clock, PD low and then high
        clock_on = 1'b1;
        watching = 1'b1;
        repeat (4) @(posedge clk);
        pd = 1'b1;
        repeat (4) @(posedge clk);

        // wake-up and one conversion
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        pd = 1'b0;
        wait (ready);
        @(posedge clk) start = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b0;
        wait (done);
        repeat (8) @(posedge clk);

        // reset again in the middle of a conversion, the clock stopped
        start = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b0;
        wait (sel_ref_a && run_a);
        repeat (20) @(posedge clk);
        watching = 1'b0;
        clock_on = 1'b0;
        rst_n = 1'b0;
        #1 check("in reset with the clock stopped");
        #100;
        clock_on = 1'b1;
        watching = 1'b1;
        repeat (8) @(posedge clk);
        rst_n = 1'b1;
        repeat (600) @(posedge clk);

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
