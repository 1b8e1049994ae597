* dapcdc bench sequencer: dapcdc_seq in d_cosim with the 32 MHz clock and pins
* The deck drives start_s.

Vdvdd dvdd 0 {dvdd}

* The 32 MHz clock drives only the sequencer, which runs in co-simulation, so
* it stays in the event domain. As an analog source it would put a solver
* breakpoint on every edge, which cost 15 times the CPU time in a 4 us wake.
.model clock32 d_osc(cntl_array=[0 1] freq_array=[32e6 32e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Vclock clock_control 0 0.5
Aclock clock_control d_clk clock32

* pins, through 1 kOhm with 1 ns edges
Vrstn rstn_s 0 pwl(0 0 0.5u 0 0.501u {dvdd})
Vpd pd_s 0 pwl(0 {dvdd} 1u {dvdd} 1.001u 0)
Rrstn rstn_s rstn 1k
Rpd pd_s pd_pin 1k
Rstart start_s start 1k
Crstn rstn 0 5f
Cpd pd_pin 0 5f
Cstart start 0 5f

* NSEL from nsel (N = 2^(nsel+1)); a row's 'at' may set it
.param nsel=1
Vnsel2 nsel2 0 {dvdd * floor(nsel / 4)}
Vnsel1 nsel1 0 {dvdd * (floor(nsel / 2) - 2 * floor(nsel / 4))}
Vnsel0 nsel0 0 {dvdd * (nsel - 2 * floor(nsel / 2))}
.model to_d adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model to_a dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
* d_cosim cannot take back a step of the sequencer, so its outputs carry a
* 20 ns delay and the deck limits the time step to the same 20 ns. A longer
* step that ends past an output change is cut short, and a cut that lands
* before the change stops the run with a time reversal.
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/dapcdc_seq_cosim.vvp"]
+ delay=20n
Ain [rstn pd_pin start nsel2 nsel1 nsel0 phi_l] [d_rstn d_pd d_start d_n2 d_n1 d_n0 d_phi] to_d
Aseq [d_clk d_rstn d_pd d_start d_n2 d_n1 d_n0 d_phi]
+ [d_pda d_rsta d_smpa d_runa d_selr d_selx d_ready d_done d_err] seq
Aout [d_pda d_rsta d_smpa d_runa d_selr d_selx d_ready d_done d_err]
+ [pd_l rst_l smp_l run_l selr_l selx_l ready done err] to_a

* kit buffers between the bridges and the analog inputs
Xbpd pd pd_l dvdd 0 sg13g2_buf_1
Xbrst rst rst_l dvdd 0 sg13g2_buf_1
Xbsmp smp smp_l dvdd 0 sg13g2_buf_1
Xbrun run run_l dvdd 0 sg13g2_buf_1
Xbselr selr selr_l dvdd 0 sg13g2_buf_1
Xbselx selx selx_l dvdd 0 sg13g2_buf_1
Xbphi phi_l phi dvdd 0 sg13g2_buf_1
