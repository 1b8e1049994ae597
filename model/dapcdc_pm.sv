// dapcdc_pm: real-number model of the dapcdc modulator loop, driven by the
// sequencer's analog controls as the transistors are. Each half period lasts
//
//     t_half = AVDD C_sel / I_side + 2 (C_in + C_int) / g_m + 2 t_d
//
// with I_side the held sink current in phi1 and the source current in phi2,
// C_in everything on SENSE, and t_d the comparator and phase-logic delay at
// the VINT slope I_side / C_int. The first half period after the run edge
// starts from V_X with nothing to take back, so it carries half the loop term.
// Each resample freezes one current error per
// side, mostly common to both, and each reset release one error of the loop
// term. A crossing that comes late by dt, from noise or from v_in, leaves
// VINT past its trip level, and the next half period starts from there, so
// both half periods beside the crossing grow by dt and the part by 2 dt, as
// the 2 t_d term does. The parameters come from block simulations as
// plusargs (+i_sink=1e-6 ...); the bench sets c_x between conversions.

`timescale 1ns / 1ps

module dapcdc_pm (
    input  logic pd_a,
    input  logic rst_a,
    input  logic smp_a,
    input  logic run_a,
    input  logic sel_ref_a,
    input  logic sel_x_a,
    output logic phi
);

    // supply, capacitors (F) and currents (A)
    real avdd     = 1.2;
    real c_off    = 0.5e-12;
    real c_ref    = 2e-12;
    real c_x      = 1e-12;
    real c_sense  = 12e-12;
    real c_int    = 20e-12;
    real i_sink   = 1e-6;
    real i_source = 1e-6;

    // integrator transconductance (S), loop delay (s), blanking (s)
    real g_m      = 130e-6;
    real t_d      = 100e-9;
    real t_blank  = 250e-9;

    // noise: crossing (V rms at VINT), frozen current errors per resample
    // (relative rms, common and per side), frozen loop-term error per reset
    // release (relative rms)
    real v_cross      = 0.0;
    real i_common     = 0.0;
    real i_side       = 0.0;
    real loop_frozen  = 0.0;
    integer seed      = 1;

    // voltage in series with the comparator's input (V), which a bench may step
    real v_in = 0.0;

    real sink_held;
    real source_held;
    real loop_error;
    integer run_id = 0;

    initial begin
        phi = 1'b0;
        void'($value$plusargs("avdd=%f", avdd));
        void'($value$plusargs("c_off=%f", c_off));
        void'($value$plusargs("c_ref=%f", c_ref));
        void'($value$plusargs("c_x=%f", c_x));
        void'($value$plusargs("c_sense=%f", c_sense));
        void'($value$plusargs("c_int=%f", c_int));
        void'($value$plusargs("i_sink=%f", i_sink));
        void'($value$plusargs("i_source=%f", i_source));
        void'($value$plusargs("g_m=%f", g_m));
        void'($value$plusargs("t_d=%f", t_d));
        void'($value$plusargs("t_blank=%f", t_blank));
        void'($value$plusargs("v_cross=%f", v_cross));
        void'($value$plusargs("i_common=%f", i_common));
        void'($value$plusargs("i_side=%f", i_side));
        void'($value$plusargs("loop_frozen=%f", loop_frozen));
        void'($value$plusargs("seed=%d", seed));
        sink_held   = i_sink;
        source_held = i_source;
        loop_error  = 0.0;
    end

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // hold switches open: the held currents freeze with their errors
    always @(negedge smp_a) begin
        real common;
        common      = i_common * gauss();
        sink_held   = i_sink * (1.0 + common + i_side * gauss());
        source_held = i_source * (1.0 + common + i_side * gauss());
    end

    // reset released: the integrator's reset sample freezes
    always @(negedge rst_a)
        loop_error = loop_frozen * gauss();

    function automatic real selected();
        return c_off + (sel_ref_a ? c_ref : 0.0) + (sel_x_a ? c_x : 0.0);
    endfunction

    function automatic real half_period(input logic sinking, input logic first);
        real current, c_in, drive, loop, total;
        current = sinking ? sink_held : source_held;
        c_in    = c_sense + c_off + c_ref + c_x;
        drive   = avdd * selected() / current;
        loop    = (2.0 * (c_in + c_int) / g_m + 2.0 * t_d) * (1.0 + loop_error);
        total   = drive + (first ? loop / 2.0 : loop);
        // the comparator is blind for t_blank after each phase edge
        return (total < t_blank + t_d) ? t_blank + t_d : total;
    endfunction

    // Waits for a crossing that is due at time due (s) with v_in at zero and
    // moves by per_volt (s/V) with v_in, and returns its time. A change of
    // v_in that carries the comparator's input past its trip level trips it
    // at once.
    task automatic await_crossing(input real due, input real per_volt, output real crossing);
        logic timed_out;
        timed_out = 1'b0;
        crossing = due + per_volt * v_in;
        while (!timed_out && crossing * 1e9 > $realtime) begin
            fork
                begin
                    #(crossing * 1e9 - $realtime);
                    timed_out = 1'b1;
                end
                @(v_in);
            join_any
            disable fork;
            if (!timed_out)
                crossing = due + per_volt * v_in;
        end
        if (crossing * 1e9 < $realtime)
            crossing = $realtime * 1e-9;
    endtask

    // loop
    // quiet is a crossing's time without its own error. The integrator holds
    // VINT where the comparator tripped, so a crossing late by dt leaves VINT
    // slope dt past the trip level, and the next half period takes that back
    // first. VINT rises in phi1, so a positive v_in brings a crossing forward
    // there and delays it in phi2.
    task automatic oscillate(input integer id);
        real start, slope, quiet, crossing, carried;
        logic sinking, first;
        sinking = 1'b1;
        first = 1'b1;
        phi = 1'b1;
        start = $realtime * 1e-9;
        carried = 0.0;
        while (run_a && !pd_a && id == run_id) begin
            slope = (sinking ? sink_held : source_held) / c_int;
            quiet = start + half_period(sinking, first) + carried / slope;
            first = 1'b0;
            await_crossing(quiet + v_cross / slope * gauss(), (sinking ? -1.0 : 1.0) / slope,
                           crossing);
            carried = slope * (crossing - quiet);
            start = crossing;
            if (run_a && !pd_a && id == run_id) begin
                sinking = ~sinking;
                phi = sinking;
            end
        end
    endtask

    always @(posedge run_a) begin
        run_id = run_id + 1;
        fork
            oscillate(run_id);
        join_none
    end

    // RUN low gates both phases off, and reset holds the phase logic with phi low
    always @(negedge run_a or posedge rst_a or posedge pd_a)
        phi = 1'b0;

endmodule
