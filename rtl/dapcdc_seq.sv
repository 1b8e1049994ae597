// dapcdc sequencer: wakes the analog macro, then runs the offset, reference
// and sensor phases of N periods each and counts each phase in clocks. A phase
// is split into interleaved parts of at most four periods (offset, reference,
// sensor, offset, ...), each with its own integrator reset and resample of the
// held currents, and the parts' counts add up. This averages the reference
// noise that each resample freezes. Each part ends in two steps: RUN falls at
// its last phi1 rise, so the drive returns to AVSS with the comparator still
// free, and the reset and resample follow 32 clocks later. A part that times out, or ends faster than
// any real period allows, ends the conversion with ERR and zero counts, as does
// PD or RST_N during a conversion.

`timescale 1ns / 1ps

module dapcdc_seq #(
    parameter int WAKE_CYCLES = 512,
    parameter int PREP_CYCLES = 96,
    parameter int SETTLE_CYCLES = 32,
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
        S_RUN,
        S_SETTLE
    } state_t;

    typedef enum logic [1:0] {
        P_OFF,
        P_REF,
        P_X
    } phase_t;

    localparam int TIMER_BITS = 10;

    // A part of four periods takes at most about 2,300 clocks (slow corner,
    // lowest trim code, 2.5 pF selected), so 2^14 clocks is a stuck loop. 64
    // parts (N = 256) of fewer clocks each still fit the 20-bit counts.
    localparam int PART_BITS = 14;

    // Shortest real period, from the lowest supply, C_off, C_ref and C_int at
    // their low ends, the largest current (trim code 15 at the fast corner and
    // 85 C, 1.62 uA, plus 5% for mismatch) and the largest integrator g_m (194
    // uS at the fast corner, plus 30%). Each half period moves AVDD C_off and
    // the loop term 2 (C_off + C_ref + C_int) / g_m, and the delays only add.
    // A loop that chatters flips once a blanking time (about 250 ns), so its
    // period of about 600 ns (19 clocks) falls under this floor of 28 clocks.
    localparam int AVDD_MIN_MV = 1080;
    localparam int C_OFF_MIN_FF = 447;
    localparam int C_REF_MIN_FF = 1800;
    localparam int C_INT_MIN_FF = 18000;
    localparam int I_MAX_NA = 1700;
    localparam int G_M_MAX_US = 250;
    localparam int CLOCK_MHZ = 32;
    localparam int DRIVE_NS = AVDD_MIN_MV * C_OFF_MIN_FF / I_MAX_NA;
    localparam int LOOP_NS = 2 * (C_OFF_MIN_FF + C_REF_MIN_FF + C_INT_MIN_FF) / G_M_MAX_US;
    localparam int SHORT_CLOCKS = 2 * (DRIVE_NS + LOOP_NS) * CLOCK_MHZ / 1000;

    state_t                  state;
    phase_t                  phase;
    logic [TIMER_BITS-1:0]   timer;
    logic [PART_BITS-1:0]    count;
    logic [2:0]              edges;
    logic [2:0]              part_periods;
    logic [6:0]              rounds;
    logic [6:0]              round;
    logic                    busy;
    logic                    last_part;

    logic                    asleep;
    logic [1:0]              halt_sync;
    logic                    halt;
    logic [1:0]              halt_seen;
    logic [1:0]              phi_sync;
    logic                    phi_last;
    logic                    phi_rise;
    logic [1:0]              start_sync;
    logic                    start_last;
    logic                    start_rise;
    logic                    part_end;
    logic                    part_bad;
    logic [COUNT_BITS-1:0]   part_count;

    // Reset synchroniser
    // PD and RST_N stop the logic at once and release it two clocks later.
    assign asleep = pd | ~rst_n;

    always_ff @(posedge clk or posedge asleep) begin
        if (asleep)
            halt_sync <= 2'b11;
        else
            halt_sync <= {halt_sync[0], 1'b0};
    end

    assign halt = halt_sync[1];

    // phi and START synchronisers
    always_ff @(posedge clk or posedge halt) begin
        if (halt) begin
            phi_sync   <= '0;
            phi_last   <= 1'b0;
            start_sync <= '0;
            start_last <= 1'b0;
        end else begin
            phi_sync   <= {phi_sync[0], phi};
            phi_last   <= phi_sync[1];
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end

    assign phi_rise   = phi_sync[1] & ~phi_last;
    assign start_rise = start_sync[1] & ~start_last;

    // The forced phi1 at the run edge is the first rising edge seen, so a
    // part ends on edge part_periods + 1.
    assign part_end   = (phi_rise && edges == part_periods) || count == '1;
    assign part_bad   = count == '1
                        || count < PART_BITS'(SHORT_CLOCKS) * PART_BITS'(part_periods);
    assign part_count = COUNT_BITS'(count);

    // Phase control
    always_ff @(posedge clk or posedge halt) begin
        if (halt) begin
            state        <= S_OFF;
            phase        <= P_OFF;
            timer        <= '0;
            count        <= '0;
            edges        <= '0;
            part_periods <= 3'd4;
            rounds       <= 7'd1;
            round        <= '0;
            last_part    <= 1'b0;
            ready        <= 1'b0;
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
                    if (start_rise) begin
                        // N = 2 runs as one part of two periods
                        part_periods <= (nsel == 3'd0) ? 3'd2 : 3'd4;
                        rounds       <= (nsel == 3'd0) ? 7'd1 : 7'd1 << (nsel - 3'd1);
                        round        <= '0;
                        phase        <= P_OFF;
                        timer        <= '0;
                        state        <= S_PREP;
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

                    if (part_end) begin
                        timer     <= '0;
                        state     <= S_SETTLE;
                        last_part <= part_bad || (phase == P_X && round == rounds - 1'b1);
                        if (phase == P_OFF) begin
                            phase <= P_REF;
                        end else if (phase == P_REF) begin
                            phase <= P_X;
                        end else begin
                            round <= round + 1'b1;
                            phase <= P_OFF;
                        end
                    end
                end

                // The drive has fallen with RUN. The comparator stays free while
                // VINT returns to V_X, so its auto-zero closes on a settled input.
                S_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        if (last_part)
                            state <= S_IDLE;
                        else
                            state <= S_PREP;
                    end
                end

                default: state <= S_OFF;
            endcase
        end
    end

    // Results
    // Only RST_N clears the results, so the counts of a finished conversion
    // survive power-down. ERR reads high from reset until the first START,
    // because the counts are then not from a conversion. A conversion cut by
    // PD or RST_N is seen through halt_seen once the clock runs.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            halt_seen <= 2'b11;
        else
            halt_seen <= {halt_seen[0], halt};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            err       <= 1'b1;
            count_off <= '0;
            count_ref <= '0;
            count_x   <= '0;
        end else if (busy && halt_seen[1]) begin
            busy      <= 1'b0;
            done      <= 1'b1;
            err       <= 1'b1;
            count_off <= '0;
            count_ref <= '0;
            count_x   <= '0;
        end else if (state == S_IDLE && start_rise) begin
            busy      <= 1'b1;
            done      <= 1'b0;
            err       <= 1'b0;
            count_off <= '0;
            count_ref <= '0;
            count_x   <= '0;
        end else if (state == S_RUN && part_end) begin
            if (part_bad) begin
                err       <= 1'b1;
                count_off <= '0;
                count_ref <= '0;
                count_x   <= '0;
            end else begin
                case (phase)
                    P_OFF:   count_off <= count_off + part_count;
                    P_REF:   count_ref <= count_ref + part_count;
                    default: count_x   <= count_x + part_count;
                endcase
            end
        end else if (state == S_SETTLE && last_part && timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            // DONE waits for the last settle, so that a START on DONE finds the
            // sequencer idle
            busy <= 1'b0;
            done <= 1'b1;
        end
    end

    // Analog controls
    // The hold switches stay closed in idle so that a late START finds a
    // settled current, and they open one clock before the reset is released.
    // They are closed in power-down too, so the held gates discharge through
    // the unbiased replicas and the sources turn off.
    // Registered, so the analog pins see no decode glitch.
    always_ff @(posedge clk or posedge halt) begin
        if (halt) begin
            rst_a     <= 1'b1;
            smp_a     <= 1'b1;
            run_a     <= 1'b0;
            sel_ref_a <= 1'b0;
            sel_x_a   <= 1'b0;
        end else begin
            rst_a     <= (state != S_RUN) && (state != S_SETTLE);
            smp_a     <= (state == S_OFF) || (state == S_WAKE) || (state == S_IDLE)
                         || (state == S_PREP && timer < TIMER_BITS'(PREP_CYCLES - 1));
            run_a     <= (state == S_RUN);
            sel_ref_a <= (state == S_PREP || state == S_RUN) && phase == P_REF;
            sel_x_a   <= (state == S_PREP || state == S_RUN) && phase == P_X;
        end
    end

    // The analog blocks power down with PD itself, not two clocks later.
    assign pd_a = asleep;

endmodule
