// Self-checking bench of dapcdc_seq around the model: wake-up, conversions at
// several N and Cx, START during a conversion, PD and RST_N mid-phase, a stuck
// and a chattering loop, the hold switches in idle and the settle at each
// part's end. Prints each failure
// and then the count of failures.

`timescale 1ns / 1ps

module dapcdc_seq_tb;

    localparam real CLOCK_NS = 31.25;
    localparam int  WAKE_CYCLES = 512;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b1;
    logic        start = 1'b0;
    logic [2:0]  nsel = 3'd1;
    logic        phi, model_phi;
    logic        ready, done, err;
    logic [19:0] count_off, count_ref, count_x;
    logic        pd_a, rst_a, smp_a, run_a, sel_ref_a, sel_x_a;

    // loop faults
    logic        stuck = 1'b0;
    logic        chatter = 1'b0;
    logic        chatter_phi = 1'b0;

    always #(CLOCK_NS / 2) clk = ~clk;
    always #250 chatter_phi = ~chatter_phi;

    assign phi = stuck ? 1'b0 : (chatter ? chatter_phi : model_phi);

    dapcdc_seq seq (
        .clk, .rst_n, .pd, .start, .nsel, .phi,
        .ready, .done, .err, .count_off, .count_ref, .count_x,
        .pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a
    );

    dapcdc_pm pm (.pd_a, .rst_a, .smp_a, .run_a, .sel_ref_a, .sel_x_a, .phi(model_phi));

    integer failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // Idle watch
    // Between DONE (or READY) and the next START the hold switches must stay
    // closed and the integrator in reset, so that a late START finds a settled
    // current. converting follows the bench's own START and DONE.
    logic converting = 1'b0;
    logic [1:0] settled = '0;
    integer idle_misses = 0;

    // the registered controls follow DONE by one clock
    always @(posedge clk) begin
        settled <= {settled[0], ready && !converting && !start && rst_n && !pd};
        if (settled[1] && ready && !converting && !start && rst_n && !pd) begin
            if (smp_a !== 1'b1 || rst_a !== 1'b1 || run_a !== 1'b0 || sel_ref_a !== 1'b0
                || sel_x_a !== 1'b0) begin
                if (idle_misses == 0)
                    fail($sformatf("idle with smp_a %b rst_a %b run_a %b sel %b%b", smp_a, rst_a,
                                   run_a, sel_ref_a, sel_x_a));
                idle_misses++;
            end
        end
    end

    // Part ends
    // RST and SMP rise together exactly SETTLE_CYCLES clocks after RUN falls,
    // and SMP falls one clock before RST. Sampled on the falling clock edge.
    localparam int SETTLE_CYCLES = 32;
    logic run_last = 1'b0;
    logic [1:0] smp_last = '0;
    logic rst_last = 1'b1;
    integer settle_clocks = -1;

    always @(negedge clk) begin
        if (!rst_n || pd) begin
            settle_clocks = -1;
        end else begin
            if (run_last && !run_a)
                settle_clocks = 0;
            else if (settle_clocks >= 0)
                settle_clocks++;
            if (settle_clocks > 0 && (rst_a || smp_a)) begin
                if (settle_clocks != SETTLE_CYCLES || rst_a !== 1'b1 || smp_a !== 1'b1)
                    fail($sformatf("RST %b and SMP %b rose %0d clocks after RUN fell", rst_a, smp_a,
                                   settle_clocks));
                settle_clocks = -1;
            end
            if (rst_last && !rst_a && smp_last !== 2'b10)
                fail("SMP did not fall one clock before RST");
        end
        run_last = run_a;
        smp_last = {smp_last[0], smp_a};
        rst_last = rst_a;
    end

    // model periods without noise, as the model computes them
    function automatic real loop_ns();
        real c_in;
        c_in = pm.c_sense + pm.c_off + pm.c_ref + pm.c_x;
        return 1e9 * (2.0 * (c_in + pm.c_int) / pm.g_m + 2.0 * pm.t_d);
    endfunction

    function automatic real period_ns(input real c_selected);
        return 1e9 * (pm.avdd * c_selected / pm.i_sink + pm.avdd * c_selected / pm.i_source)
               + 2.0 * loop_ns();
    endfunction

    task automatic pulse_start();
        @(posedge clk) start <= 1'b1;
        repeat (4) @(posedge clk);
        start <= 1'b0;
    endtask

    task automatic wake();
        pd <= 1'b0;
        fork
            begin
                wait (ready);
            end
            begin
                repeat (WAKE_CYCLES + 20) @(posedge clk);
                fail("no READY after the wake-up");
            end
        join_any
        disable fork;
    endtask

    // One conversion; checks DONE, ERR and each count against the model's
    // period. Each part of at most four periods adds up to four clocks of
    // synchroniser latency and quantization.
    task automatic convert(input int nsel_value, input real cx_pf);
        int periods, parts;
        real expected [3];
        logic [19:0] counts [3];
        string names [3];
        names = '{"offset", "reference", "sensor"};
        pm.c_x = cx_pf * 1e-12;
        nsel = 3'(nsel_value);
        periods = 2 << nsel_value;
        parts = (nsel_value == 0) ? 1 : periods / 4;
        // each part's first half period carries half the loop term
        expected[0] = (periods * period_ns(pm.c_off) - parts * loop_ns() / 2.0) / CLOCK_NS;
        expected[1] = (periods * period_ns(pm.c_off + pm.c_ref) - parts * loop_ns() / 2.0)
                      / CLOCK_NS;
        expected[2] = (periods * period_ns(pm.c_off + pm.c_x) - parts * loop_ns() / 2.0)
                      / CLOCK_NS;

        converting = 1'b1;
        pulse_start();
        @(posedge clk);
        if (done !== 1'b0 || err !== 1'b0)
            fail($sformatf("N = %0d: DONE %b ERR %b after START", periods, done, err));
        fork
            begin
                wait (done);
            end
            begin
                #(40.0 * expected[1] * CLOCK_NS + 1e6);
                fail($sformatf("N = %0d, Cx = %0.2f pF: no DONE", periods, cx_pf));
            end
        join_any
        disable fork;
        converting = 1'b0;

        counts = '{count_off, count_ref, count_x};
        if (err !== 1'b0)
            fail($sformatf("N = %0d, Cx = %0.2f pF: ERR", periods, cx_pf));
        for (int k = 0; k < 3; k++)
            if (counts[k] < expected[k] - 1.0 || counts[k] > expected[k] + 4.0 * parts + 1.0)
                fail($sformatf("N = %0d, Cx = %0.2f pF: %s count %0d, model %0.1f", periods,
                               cx_pf, names[k], counts[k], expected[k]));
        if (count_ref > count_off
            && (2.0 * (count_x - count_off) / (count_ref - count_off) - cx_pf) > 0.02
            && (cx_pf - 2.0 * (count_x - count_off) / (count_ref - count_off)) > 0.02)
            fail($sformatf("N = %0d: Cx %0.4f pF from the counts, %0.2f pF in the model", periods,
                           2.0 * (count_x - count_off) / (count_ref - count_off), cx_pf));
        repeat (8) @(posedge clk);
    endtask

    // a conversion that must end with ERR, DONE and zero counts
    task automatic expect_error(input string what);
        fork
            begin
                wait (done);
            end
            begin
                repeat (40000) @(posedge clk);
                fail($sformatf("%s: no DONE", what));
            end
        join_any
        disable fork;
        converting = 1'b0;
        if (err !== 1'b1 || count_off !== 0 || count_ref !== 0 || count_x !== 0)
            fail($sformatf("%s: ERR %b, counts %0d %0d %0d", what, err, count_off, count_ref,
                           count_x));
        repeat (8) @(posedge clk);
    endtask

    integer ready_clocks;
    logic [19:0] reference_counts [3];

    initial begin
        // reset and wake-up
        repeat (4) @(posedge clk);
        if (err !== 1'b1 || done !== 1'b0 || ready !== 1'b0 || pd_a !== 1'b1)
            fail("reset state");
        rst_n <= 1'b1;
        repeat (4) @(posedge clk);
        ready_clocks = 0;
        pd <= 1'b0;
        while (!ready && ready_clocks < WAKE_CYCLES + 20) begin
            @(posedge clk);
            ready_clocks++;
            if (!ready && (rst_a !== 1'b1 || smp_a !== 1'b1 || pd_a !== 1'b0))
                fail("controls during the wake-up");
        end
        if (ready_clocks < WAKE_CYCLES || ready_clocks > WAKE_CYCLES + 4)
            fail($sformatf("READY after %0d clocks", ready_clocks));

        // conversions at several N and Cx
        convert(1, 1.0);
        reference_counts = '{count_off, count_ref, count_x};
        convert(1, 0.5);
        convert(1, 2.0);
        convert(0, 1.0);
        convert(2, 1.5);
        convert(5, 1.0);
        convert(7, 0.2);

        // a long idle wait, then the same conversion
        repeat (20000) @(posedge clk);
        convert(1, 1.0);
        if (count_off !== reference_counts[0] || count_ref !== reference_counts[1]
            || count_x !== reference_counts[2])
            fail("counts after a long idle differ from the first conversion's");

        // START again during a conversion, and START held high
        pm.c_x = 1.0e-12;
        nsel = 3'd1;
        converting = 1'b1;
        pulse_start();
        repeat (1200) @(posedge clk);
        pulse_start();
        wait (done);
        converting = 1'b0;
        if (err !== 1'b0 || count_off !== reference_counts[0] || count_ref !== reference_counts[1]
            || count_x !== reference_counts[2])
            fail("a START during the conversion changed it");
        @(posedge clk) start <= 1'b1;
        converting = 1'b1;
        wait (done === 1'b0);
        wait (done);
        converting = 1'b0;
        repeat (3000) @(posedge clk);
        if (done !== 1'b1 || run_a !== 1'b0)
            fail("START held high started a second conversion");
        start <= 1'b0;
        repeat (8) @(posedge clk);

        // PD in the middle of the reference phase
        converting = 1'b1;
        pulse_start();
        wait (sel_ref_a && run_a);
        repeat (100) @(posedge clk);
        pd <= 1'b1;
        @(posedge clk);
        if (pd_a !== 1'b1 || ready !== 1'b0)
            fail("PD did not power the macro down");
        expect_error("PD mid-phase");
        wake();
        convert(1, 1.0);

        // RST_N in the middle of the sensor phase
        converting = 1'b1;
        pulse_start();
        wait (sel_x_a && run_a);
        repeat (50) @(posedge clk);
        rst_n <= 1'b0;
        repeat (2) @(posedge clk);
        converting = 1'b0;
        if (err !== 1'b1 || done !== 1'b0 || count_off !== 0 || count_ref !== 0 || count_x !== 0
            || ready !== 1'b0 || pd_a !== 1'b1)
            fail($sformatf("RST_N mid-phase: ERR %b DONE %b READY %b", err, done, ready));
        rst_n <= 1'b1;
        wake();
        convert(1, 1.0);

        // stuck loop: a timeout
        stuck = 1'b1;
        converting = 1'b1;
        pulse_start();
        expect_error("stuck loop");
        stuck = 1'b0;

        // chattering loop: a phase too short for any real period
        chatter = 1'b1;
        converting = 1'b1;
        pulse_start();
        expect_error("chattering loop");
        chatter = 1'b0;

        // the shortest real periods: largest current at the low supply, C_off
        // at its low corner
        pm.avdd = 1.08;
        pm.c_off = 0.447e-12;
        pm.i_sink = 1.62e-6;
        pm.i_source = 1.62e-6;
        pm.c_sense = 0.0;
        pm.c_int = 18e-12;
        pm.g_m = 250e-6;
        pm.t_d = 20e-9;
        convert(1, 0.2);
        convert(3, 0.2);

        if (idle_misses > 0)
            $display("hold switches open in idle at %0d clocks", idle_misses);
        $display("failures = %0d", failures);
        $finish;
    end

    // every case must end
    initial begin
        #200ms;
        $display("FAIL: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
