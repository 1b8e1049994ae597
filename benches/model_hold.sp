* dapcdc model parameters: held currents, their gate sensitivities, reference noise, C_off and C_ref

* The current sources sample for 3 us, as at the start of a phase, and hold.
* The core's integrator stays in reset on SENSE, and the held currents are read
* at IOUT, which a source keeps at V_X, the sink first, then the source. With
* IOUT joined to SENSE instead, the reset loop would let SENSE sit about 15 mV
* off V_X (tt), more than twice as far as in the loop. A small charge on each
* held gate then gives the current's relative change per volt there.

Vdd avdd 0 {vdd}
Xbias avdd 0 0 ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_cmp ib_cmp ib_cmp avdd avdd sg13_lv_pmos w=2u l=1u
XMload_phase ib_phase ib_phase avdd avdd sg13_lv_pmos w=1u l=2u
Xcore avdd 0 iout sense vint phi1 phi2 smp avdd 0 0 0 0 avdd ib_isrc ib_int dapcdc_core
Vmeas iout iout_level dc 0 ac 1
Vlevel iout_level 0 {vx}
Cpx2 sense 0 10p
Cpr2 sense 0 2p
Cw_vint vint 0 10f

Vsmp smp_s 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
Xbsmp smp smp_s avdd 0 sg13g2_buf_1
Vphi1 phi1 0 pwl(0 {vdd} 7u {vdd} 7.001u 0)
Vphi2 phi2 0 pwl(0 0 7.002u 0 7.003u {vdd})
Ishift_n 0 xcore.xisrc.gn pwl(0 0 5u 0 5.001u 20n 5.5u 20n 5.501u 0)
Ishift_p xcore.xisrc.gp 0 pwl(0 0 9u 0 9.001u 12n 9.5u 12n 9.501u 0)

* capsel alone, SENSE held, driven offset phase first and then reference phase
Vsense_c sense_c 0 {vx}
Xsel avdd 0 sense_c phi1_c selref_c 0 drref_c drx_c dapcdc_capsel
Cref drref_c sense_c 2p
Cpr1 drref_c 0 2p
Cpx1 drx_c 0 10p
Vphi1_c phi1_c 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0)
Vselref_c selref_c 0 pwl(0 0 4u 0 4.001u {vdd})
* charge meter, 1 V a pC
Fcharge 0 charge vsense_c 1
Ccharge charge 0 1p
Rcharge charge 0 1e15

.control
* These are estimates from .noise, with the default solver (KLU breaks .noise):
* the held gates' noise while sampling, which the opening of the hold switches
* freezes.
noise v(xcore.xisrc.gn) vmeas dec 20 0.1 1g
setplot noise1
wrdata gn_noise.dat onoise_spectrum
noise v(xcore.xisrc.gp) vmeas dec 20 0.1 1g
setplot noise3
wrdata gp_noise.dat onoise_spectrum
noise v(xcore.xisrc.gn, xcore.xisrc.gp) vmeas dec 20 0.1 1g
setplot noise5
wrdata gate_difference_noise.dat onoise_spectrum

save i(vmeas) v(xcore.xisrc.gn) v(xcore.xisrc.gp) v(charge)
tran 5n 11u 0 20n
let sink = -i(vmeas)
let source = i(vmeas)
let gn = v(xcore.xisrc.gn)
let gp = v(xcore.xisrc.gp)
meas tran i_sink avg sink from=4u to=5u
meas tran gn_held avg gn from=4u to=5u
meas tran i_sink_shift avg sink from=6u to=7u
meas tran gn_shift avg gn from=6u to=7u
meas tran i_source avg source from=8u to=9u
meas tran gp_held avg gp from=8u to=9u
meas tran i_source_shift avg source from=10u to=11u
meas tran gp_shift avg gp from=10u to=11u
meas tran charge_1 find v(charge) at=1.9u
meas tran charge_2 find v(charge) at=2.9u
meas tran charge_3 find v(charge) at=3.9u
meas tran charge_4 find v(charge) at=5.9u
meas tran charge_5 find v(charge) at=6.9u
meas tran charge_6 find v(charge) at=7.9u
let q_off_rise = 1e-12 * (charge_2 - charge_1)
let q_off_fall = 1e-12 * (charge_3 - charge_2)
let q_ref_rise = 1e-12 * (charge_5 - charge_4)
let q_ref_fall = 1e-12 * (charge_6 - charge_5)
echo "result i_sink $&i_sink"
echo "result i_sink_shift $&i_sink_shift"
echo "result gn_held $&gn_held"
echo "result gn_shift $&gn_shift"
echo "result i_source $&i_source"
echo "result i_source_shift $&i_source_shift"
echo "result gp_held $&gp_held"
echo "result gp_shift $&gp_shift"
echo "result q_off_rise $&q_off_rise"
echo "result q_off_fall $&q_off_fall"
echo "result q_ref_rise $&q_ref_rise"
echo "result q_ref_fall $&q_ref_fall"
.endc
.end
