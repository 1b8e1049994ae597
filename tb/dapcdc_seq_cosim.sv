// dapcdc_seq as one input and one output vector for ngspice's d_cosim, with
// the three counts printed as figures when DONE rises. d_cosim maps the first
// node of each list to the vector's top bit.

`timescale 1ns / 1ps

module dapcdc_seq_cosim (
    input  logic [7:0] in,
    output logic [8:0] out
);

    logic        clk, rst_n, pd, start, phi;
    logic [2:0]  nsel;
    logic        ready, done, err;
    logic [19:0] count_off, count_ref, count_x;

    logic        pd_a, rst_a, smp_a, run_a, sel_ref_a, sel_x_a;

    assign {clk, rst_n, pd, start, nsel, phi} = in;
    assign out = {pd_a, rst_a, smp_a, run_a, sel_ref_a, sel_x_a, ready, done, err};

    dapcdc_seq seq (
        .clk, .rst_n, .pd, .start, .nsel, .phi,
        .ready, .done, .err, .count_off, .count_ref, .count_x,
        .pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a
    );

    always @(posedge ready)
        $display("ready_ns = %0.3f", $realtime);

    always @(posedge done) begin
        $display("count_off = %0d", count_off);
        $display("count_ref = %0d", count_ref);
        $display("count_x = %0d", count_x);
        $display("seq_err = %0d", err);
        $display("done_ns = %0.3f", $realtime);
    end

endmodule
