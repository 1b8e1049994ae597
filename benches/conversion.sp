* dapcdc conversion: one conversion at N = 4 with the controls driven by the deck

.include benches/dut.sp

* controls, written as the sequencer would drive them
* wake 1 to 17 us, then offset, reference and sensor phases, each a 3 us
* reset and resample followed by a run window long enough for 4 periods
* of 2 pF plus C_off at the slow corner, where the comparator adds about
* 0.75 us to each half period
.param t1=1u
.param r0=20u e0=40u r1=43u e1=89u r2=92u e2=138u
.param tsm=31.25n ted=1n
Vpd pd_s 0 pwl(0 {vdd} {t1} {vdd} {t1+ted} 0)
Vrst rst_s 0 pwl(0 {vdd} {r0} {vdd} {r0+ted} 0 {e0} 0 {e0+ted} {vdd}
+ {r1} {vdd} {r1+ted} 0 {e1} 0 {e1+ted} {vdd} {r2} {vdd} {r2+ted} 0 {e2} 0 {e2+ted} {vdd})
Vrun run_s 0 pwl(0 0 {r0} 0 {r0+ted} {vdd} {e0} {vdd} {e0+ted} 0
+ {r1} 0 {r1+ted} {vdd} {e1} {vdd} {e1+ted} 0 {r2} 0 {r2+ted} {vdd} {e2} {vdd} {e2+ted} 0)
Vsmp smp_s 0 pwl(0 {vdd} {r0-tsm} {vdd} {r0-tsm+ted} 0 {e0} 0 {e0+ted} {vdd}
+ {r1-tsm} {vdd} {r1-tsm+ted} 0 {e1} 0 {e1+ted} {vdd} {r2-tsm} {vdd} {r2-tsm+ted} 0 {e2} 0 {e2+ted} {vdd})
Vselr selr_s 0 pwl(0 0 {e0} 0 {e0+ted} {vdd} {e1} {vdd} {e1+ted} 0)
Vselx selx_s 0 pwl(0 0 {e1} 0 {e1+ted} {vdd} {e2} {vdd} {e2+ted} 0)
Rpd pd_s pd_r 1k
Rrst rst_s rst_r 1k
Rrun run_s run_r 1k
Rsmp smp_s smp_r 1k
Rselr selr_s selr_r 1k
Rselx selx_s selx_r 1k
Xbpd pd pd_r avdd 0 sg13g2_buf_1
Xbrst rst rst_r avdd 0 sg13g2_buf_1
Xbrun run run_r avdd 0 sg13g2_buf_1
Xbsmp smp smp_r avdd 0 sg13g2_buf_1
Xbselr selr selr_r avdd 0 sg13g2_buf_1
Xbselx selx selx_r avdd 0 sg13g2_buf_1

* sequencer input
Xlphi phi_l phi avdd 0 sg13g2_buf_1

.control
save v(phi) v(run)
* The run starts from zero with PD high, as after power-up, because the
* operating point with the hold switches open does not converge at every corner.
* The 1 ns step limit keeps the solver from stepping over a comparator decision,
* which stalled it at the slow corner.
tran 5n 138u 0 1n uic
wrdata conversion.dat v(phi) v(run)
.endc
.end
