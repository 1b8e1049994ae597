* dapcdc model parameters: comparator and phase-logic delay, blanking time

* The comparator and the phase logic run the loop around an ideal integrator.
* VINT ramps at I/C_int while phi1 or phi2 steers a held current, and each
* phi1 edge steps it by AVDD C_off / C_int, as the integrator's output does
* once settled. The run starts from zero with PD high, as the conversion deck
* does, because the operating point of the comparator and the latch with this
* loop around them did not converge at the slow corner. The comparator is
* auto-zeroed at V_X in the reset before t_run. The bench adds the parameters
* vx, i_sink, i_source, c_int, c_step, t_run and t_stop.

Vdd avdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Xbias avdd 0 pd ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_isrc ib_isrc ib_isrc avdd avdd sg13_lv_pmos w=12u l=1u ng=8
XMload_int ib_int ib_int avdd avdd sg13_lv_pmos w=5u l=0.35u ng=2

Xcmp avdd 0 vint rst cmp ib_cmp dapcdc_comparator
Xphase avdd 0 cmp run ib_phase phi1 phi2 dapcdc_phase
Xphi phi phi1 avdd 0 sg13g2_buf_1
Xphi_load phi_l phi avdd 0 sg13g2_buf_1
Cw_vint vint 0 10f
Cw_phi1 phi1 0 10f
Cw_phi2 phi2 0 10f
Cw_cmp cmp 0 3f

* what phi1 and phi2 drive in the macro: the capsel, and the current sources'
* steering (an inverter and about 3 fF of gates on each)
Vsense sense 0 {vx}
Xsel avdd 0 sense phi1 0 0 drref drx dapcdc_capsel
Cpr1 drref 0 2p
Cpx1 drx 0 10p
Xsteer1 phi1_b phi1 avdd 0 sg13g2_inv_1
Xsteer2 phi2_b phi2 avdd 0 sg13g2_inv_1
Cg_phi1 phi1 0 3f
Cg_phi2 phi2 0 3f

* ideal integrator, held at zero in reset
Bcurrent 0 charge I = {i_sink} * v(phi1) / {vdd} - {i_source} * v(phi2) / {vdd}
Ccharge charge 0 {c_int}
Sreset charge 0 rst 0 reset_switch
.model reset_switch sw(vt={vdd/2} vh=0.1 ron=1 roff=1e12)
Bvint vint 0 V = {vx} + v(charge) - {c_step / c_int} * v(phi1)

* reset and run through kit buffers, as in the conversion bench
Vrst rst_s 0 pwl(0 {vdd} {t_run} {vdd} {t_run+1n} 0)
Vrun run_s 0 pwl(0 0 {t_run} 0 {t_run+1n} {vdd})
Xbrst rst rst_s avdd 0 sg13g2_buf_1
Xbrun run run_s avdd 0 sg13g2_buf_1

.csparam t_stop={t_stop}

.control
save v(vint) v(phi) v(xphase.blank)
tran 1n $&t_stop 0 2n uic
wrdata delay.dat v(vint) v(phi) v(xphase.blank)
.endc
.end
