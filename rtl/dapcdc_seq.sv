// dapcdc sequencer: wakes the analog macro, then runs the offset, reference
// and sensor phases of N periods each and counts each phase in clocks. Every
// phase starts with an integrator reset while the hold capacitors are
// resampled, opens the hold switches one clock before the reset is released,
// and counts from the run edge to the N-th rising phi1 edge after it. A phase
// that times out or ends in fewer than 32 N clocks ends the conversion with ERR.

`timescale 1ns / 1ps

module dapcdc_seq #(
    parameter int WAKE_CYCLES = 512,
    parameter int PREP_CYCLES = 96,
    parameter int COUNT_BITS = 20
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  pd,
    input  logic                  start,
    input  logic [2:0]            nsel,
    input  logic                  phi,

    output logic                  ready,
    output logic                  done,
    output logic                  err,
    output logic [COUNT_BITS-1:0] count_off,
    output logic [COUNT_BITS-1:0] count_ref,
    output logic [COUNT_BITS-1:0] count_x,

    output logic                  pd_a,
    output logic                  rst_a,
    output logic                  smp_a,
    output logic                  run_a,
    output logic                  sel_ref_a,
    output logic                  sel_x_a
);

    typedef enum logic [2:0] {
        S_OFF,
        S_WAKE,
        S_IDLE,
        S_PREP,
        S_RUN
    } state_t;

    typedef enum logic [1:0] {
        P_OFF,
        P_REF,
        P_X
    } phase_t;

    localparam int TIMER_BITS = 10;
    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

    state_t                  state;
    phase_t                  phase;
    logic [TIMER_BITS-1:0]   timer;
    logic [COUNT_BITS-1:0]   count;
    logic [8:0]              edges;
    logic [8:0]              periods;
    logic [1:0]              phi_sync;
    logic                    phi_last;
    logic                    phi_rise;
    logic                    asleep;

    assign asleep = pd | ~rst_n;

    // phi synchroniser
    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) begin
            phi_sync <= '0;
            phi_last <= 1'b0;
        end else begin
            phi_sync <= {phi_sync[0], phi};
            phi_last <= phi_sync[1];
        end
    end

    assign phi_rise = phi_sync[1] & ~phi_last;

    // The forced phi1 at the run edge is the first rising edge seen, so a
    // phase ends on edge N + 1.
    function automatic logic phase_short(input logic [COUNT_BITS-1:0] clocks,
                                         input logic [8:0] n);
        return clocks < ({{(COUNT_BITS - 9){1'b0}}, n} << 5);
    endfunction

    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) begin
            state     <= S_OFF;
            phase     <= P_OFF;
            timer     <= '0;
            count     <= '0;
            edges     <= '0;
            periods   <= 9'd4;
            ready     <= 1'b0;
            done      <= 1'b0;
            err       <= 1'b0;
            count_off <= '0;
            count_ref <= '0;
            count_x   <= '0;
        end else begin
            case (state)
                S_OFF: begin
                    timer <= '0;
                    state <= S_WAKE;
                end

                S_WAKE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(WAKE_CYCLES - 1)) begin
                        ready <= 1'b1;
                        state <= S_IDLE;
                    end
                end

                S_IDLE: begin
                    if (start) begin
                        done    <= 1'b0;
                        err     <= 1'b0;
                        periods <= 9'd2 << nsel;
                        phase   <= P_OFF;
                        timer   <= '0;
                        state   <= S_PREP;
                    end
                end

                S_PREP: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(PREP_CYCLES - 1)) begin
                        count <= '0;
                        edges <= '0;
                        state <= S_RUN;
                    end
                end

                S_RUN: begin
                    count <= count + 1'b1;
                    if (phi_rise)
                        edges <= edges + 1'b1;

                    if ((phi_rise && edges == periods) || count == COUNT_MAX) begin
                        case (phase)
                            P_OFF:   count_off <= count;
                            P_REF:   count_ref <= count;
                            default: count_x   <= count;
                        endcase

                        timer <= '0;
                        if (count == COUNT_MAX || phase_short(count, periods)) begin
                            err   <= 1'b1;
                            done  <= 1'b1;
                            state <= S_IDLE;
                        end else if (phase == P_X) begin
                            done  <= 1'b1;
                            state <= S_IDLE;
                        end else begin
                            if (phase == P_OFF)
                                phase <= P_REF;
                            else
                                phase <= P_X;
                            state <= S_PREP;
                        end
                    end
                end

                default: state <= S_OFF;
            endcase
        end
    end

    // Analog controls
    // The hold switches stay closed in idle so that a late START finds a
    // settled current, and they open one clock before the reset is released.
    // They are closed in power-down too, so the held gates discharge through
    // the unbiased replicas and the sources turn off.
    // Registered, so the analog pins see no decode glitch.
    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) begin
            rst_a     <= 1'b1;
            smp_a     <= 1'b1;
            run_a     <= 1'b0;
            sel_ref_a <= 1'b0;
            sel_x_a   <= 1'b0;
        end else begin
            rst_a     <= (state != S_RUN);
            smp_a     <= (state == S_WAKE) || (state == S_IDLE)
                         || (state == S_PREP && timer < TIMER_BITS'(PREP_CYCLES - 1));
            run_a     <= (state == S_RUN);
            sel_ref_a <= (state == S_PREP || state == S_RUN) && phase == P_REF;
            sel_x_a   <= (state == S_PREP || state == S_RUN) && phase == P_X;
        end
    end

    assign pd_a = asleep;

endmodule
