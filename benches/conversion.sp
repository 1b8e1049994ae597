* dapcdc conversion: offset, reference and sensor phases for a row of sensor values

.include benches/dut.sp

* sensor: cx_first plus binary parts of cx_step, each switched at both plates,
* so a part that is off loads neither DRX nor SENSE. The parts change only in
* a reset, while DRX sits at AVSS and SENSE at V_X. The sensor loads SENSE in
* every phase, so offset and reference phases shared by several sensor values
* see another load than their sensor phases, and M C_ref moves by about 0.7%
* of each value's difference from the first (a gain error, which the inl
* bench's best-fit line removes).
.param cx_first=1p cx_step=0.5p
.model sensor_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e10)
Cx drx sense {cx_first}
Cx0 dx0 sx0_top {cx_step}
Sx0d drx dx0 sx0 0 sensor_switch
Sx0s sx0_top sense sx0 0 sensor_switch
Cx1 dx1 sx1_top {2*cx_step}
Sx1d drx dx1 sx1 0 sensor_switch
Sx1s sx1_top sense sx1 0 sensor_switch
Cx2 dx2 sx2_top {4*cx_step}
Sx2d drx dx2 sx2 0 sensor_switch
Sx2s sx2_top sense sx2 0 sensor_switch
Cx3 dx3 sx3_top {8*cx_step}
Sx3d drx dx3 sx3 0 sensor_switch
Sx3s sx3_top sense sx3 0 sensor_switch

* trapezoidal integration: a quarter fewer Newton iterations than gear, for M
* within 0.03 fF (bench-solver-cost.rst); the last .option of a name wins over
* the corner's
.option method=trap

* phases from tb/dapcdc_bench_ctl.sv on a 1 MHz bench clock in the event
* domain, which the control stops while the loop runs; reset and run follow
* the opening of the hold switches by one sequencer clock, as dapcdc_seq
* drives them. d_cosim cannot take back a step of the control, so its outputs
* carry a 100 ns delay and the time step is limited to the same 100 ns
* (benches/sequencer.sp).
.csparam tstop=2m
.csparam maxstep=100n
.model to_d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_a dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model to_index dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model ring_nand d_nand(rise_delay=0.5e-6 fall_delay=0.5e-6)
.model ring_buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model late_fall d_buffer(rise_delay=1e-12 fall_delay=31.25e-9)
.model late_rise d_buffer(rise_delay=31.25e-9 fall_delay=1e-12)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/dapcdc_bench_ctl.vvp"
+ "+periods=4" "+sensors=1" "+shared=0"] delay=100n
Aclock [d_clock_on d_clk_back] d_clk ring_nand
Aclock_back d_clk d_clk_back ring_buffer
Ain [phi_l] [d_phi] to_d
Actl [d_clk d_phi] [d_pd d_rst_early d_smp d_run_early d_selr d_selx d_sx3 d_sx2 d_sx1 d_sx0
+ d_done d_clock_on] ctl
Arst d_rst_early d_rst late_fall
Arun d_run_early d_run late_rise
Aout [d_pd d_rst d_smp d_run d_selr d_selx] [pd_l rst_l smp_l run_l selr_l selx_l] to_a
Aindex [d_sx3 d_sx2 d_sx1 d_sx0 d_done] [sx3 sx2 sx1 sx0 done] to_index

* kit buffers between the bridges and the macro
Xbpd pd pd_l avdd 0 sg13g2_buf_1
Xbrst rst rst_l avdd 0 sg13g2_buf_1
Xbsmp smp smp_l avdd 0 sg13g2_buf_1
Xbrun run run_l avdd 0 sg13g2_buf_1
Xbselr selr selr_l avdd 0 sg13g2_buf_1
Xbselx selx selx_l avdd 0 sg13g2_buf_1
Xlphi phi_l phi avdd 0 sg13g2_buf_1

.control
save v(phi) v(run) v(done)
* The run starts from zero with PD high, as after power-up, because the
* operating point of the macro with the control in d_cosim does not converge.
stop when v(done) > 0.5
tran 5n $&tstop 0 $&maxstep uic
wrdata conversion.dat v(phi) v(run)
.endc
.end
