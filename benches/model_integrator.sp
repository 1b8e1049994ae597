* dapcdc model parameters: integrator g_m, C_int and SENSE load, crossing and reset noise

* Two copies of the loop as it integrates, one driven at SENSE and one at VINT,
* give the SENSE-VINT admittance matrix (the method of benches/stability.sp).
* Each copy has the bench's fixed 12 pF on SENSE, the capsel with C_off and the
* comparator on VINT, as in the conversion bench. The inductors set the
* operating point at a crossing (SENSE and VINT at V_X, the comparator
* auto-zeroed) and are open at the loop's frequencies. A third copy sits in
* reset for the sample that the PMOS gate keeps when the reset switches open.

Vdd avdd 0 {vdd}
Vrst_hi rst_hi 0 {vdd}
Vrst_lo rst_lo 0 0
Vshift pshift 0 0

.subckt model_loop avdd sense vint rst pshift
Xbias avdd 0 0 ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_phase ib_phase ib_phase avdd avdd sg13_lv_pmos w=1u l=2u
Xcore avdd 0 sense sense vint 0 0 avdd rst 0 0 0 0 avdd ib_isrc ib_int dapcdc_core
Cpx2 sense 0 10p
Cpr2 sense 0 2p
Xsel avdd 0 sense 0 0 0 drref drx dapcdc_capsel
Cpr1 drref 0 2p
Cpx1 drx 0 10p
Xcmp avdd 0 vint rst cmp ib_cmp dapcdc_comparator
Cw_vint vint 0 10f
Cw_cmp cmp 0 3f
Xlatch_load latch_d cmp avdd avdd 0 sg13g2_nand2_1
Lfeedback sense vint 1e9
Lautozero xcmp.cin xcmp.o1 1e9
* pshift moves the held PMOS gate off its reset value
Lgate xcore.xint.pgate gate_set 1e9
Egate gate_set ib_int pshift 0 1
.ends model_loop

Xs avdd s_s v_s rst_lo pshift model_loop
Xv avdd s_v v_v rst_lo pshift model_loop
Xr avdd s_r v_r rst_hi 0 model_loop
Is 0 s_s dc 0 ac 1
Iv 0 v_v dc 0 ac 1

.nodeset v(xs.xbias.vbn)=0.35 v(xs.xbias.d2)=0.35 v(xs.xbias.vbp)={vdd-0.33}
+ v(xs.xbias.dleft)={vdd-0.34} v(xs.xbias.degen)={vdd-0.08} v(xs.xbias.start)=0.02
.nodeset v(xv.xbias.vbn)=0.35 v(xv.xbias.d2)=0.35 v(xv.xbias.vbp)={vdd-0.33}
+ v(xv.xbias.dleft)={vdd-0.34} v(xv.xbias.degen)={vdd-0.08} v(xv.xbias.start)=0.02
.nodeset v(xr.xbias.vbn)=0.35 v(xr.xbias.d2)=0.35 v(xr.xbias.vbp)={vdd-0.33}
+ v(xr.xbias.dleft)={vdd-0.34} v(xr.xbias.degen)={vdd-0.08} v(xr.xbias.start)=0.02

.control
op
let vx = v(v_r)
let vx_int = v(v_s)
echo "result vx $&vx"
echo "result vx_integrating $&vx_int"

ac dec 20 100 1g
let zss = v(s_s)
let zvs = v(v_s)
let zsv = v(s_v)
let zvv = v(v_v)
let det = zss * zvv - zsv * zvs
let yss = zvv / det
let ysv = -zsv / det
let yvs = -zvs / det
let yvv = zss / det
let w = 2 * pi * frequency
let gm = real(yvs - ysv)
let c_int = -imag(ysv) / w
let c_sense_all = imag(yss + ysv) / w
let c_vint = imag(yvv + yvs) / w
let gain = mag(v(xv.xcmp.o1) / v(v_v))
meas ac gm_base find gm at=100k
meas ac c_int_base find c_int at=100k
meas ac c_sense_base find c_sense_all at=100k
meas ac c_vint_base find c_vint at=100k
echo "result g_m $&gm_base"
echo "result c_int $&c_int_base"
echo "result c_sense_all $&c_sense_base"
echo "result c_vint $&c_vint_base"
wrdata cross_gain.dat gain

* These are estimates from .noise, with the default solver (KLU breaks .noise):
* the noise at the comparator's first stage near a crossing, and the PMOS
* gate's noise in reset, which each release of the reset switches freezes.
noise v(xs.xcmp.o1) is dec 20 100 1g
setplot noise1
wrdata cross_noise.dat onoise_spectrum
noise v(xr.xcore.xint.pgate) is dec 20 0.1 1g
setplot noise3
wrdata gate_noise.dat onoise_spectrum

alter vshift dc=1m
op
ac lin 1 100k 100k
let zss = v(s_s)
let zvs = v(v_s)
let zsv = v(s_v)
let zvv = v(v_v)
let det = zss * zvv - zsv * zvs
let ysv = -zsv / det
let yvs = -zvs / det
let gm_shift = real(yvs - ysv)
echo "result g_m_gate_shift $&gm_shift"
echo "result gate_shift 1e-3"
.endc
.end
