# dapcdc_seq constraints

set clk_period 31.25
set budget [expr {0.4 * $clk_period}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# NSEL from the MCU's registers
set_input_delay -max $budget -clock clk [get_ports nsel*]
set_input_delay -min 0.2 -clock clk [get_ports nsel*]

# Counts and flags to the MCU's registers, analog controls alike
set registered [get_ports {ready done err count_* rst_a smp_a run_a sel_ref_a sel_x_a}]
set_output_delay -max $budget -clock clk $registered
set_output_delay -min 0.0 -clock clk $registered

# PHI comes from the comparator and START from the MCU without timing to clk,
# and each enters a two-flop synchroniser. Their input delay only marks the
# pin's arrival. A short bound keeps the first stage near its port, and the
# hold check against clk means nothing.
set asynchronous [get_ports {phi start}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# PD and RST_N reach the registers without timing to clk. The reset
# synchroniser releases the sequencer, and the registers that RST_N clears
# directly hold still until its output falls two clocks later, so recovery and
# removal against clk are false here. We bound these paths instead, PD_A's
# among them, at a sixth of a period.
set resets [get_ports {pd rst_n}]
set_input_delay 0.0 -clock clk $resets
set_output_delay 0.0 -clock clk [get_ports pd_a]
set_max_delay 5.0 -ignore_clock_latency -from $resets
set_false_path -hold -from $resets
