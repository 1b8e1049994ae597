dapcdc integrator stability, reset and integrating loops

* The loop closes inside the core, so no wire can be cut from here. We take
* the return ratio of the inverter's transconductance from the SENSE-VINT
* two-port instead, T = -Y_SV (Y_VS - Y_SV) / (Y_SS Y_VV - Y_SV^2), where the
* non-reciprocal part Y_VS - Y_SV is the transconductance. Each configuration
* is built twice, once driven at SENSE and once at VINT, to get both columns
* of Z from one AC run. Each core has its own reference, and its current
* sources sit on SENSE steered to their dump nodes, as between phases.

* supplies and controls
VDD AVDD 0 {vdd}
VRSTH RST_HI 0 {vdd}
VRSTL RST_LO 0 0
VPD PD 0 0
VT3 T3 0 {vdd}

* reset loop, unity feedback through the reset switch
* SENSE carries 16 pF, VINT the comparator input and wiring (70 fF).
XBRS AVDD 0 PD IS_RS IB_RS C_RS P_RS dapcdc_bias
XRS AVDD 0 S_RS S_RS V_RS 0 0 RST_HI RST_HI PD 0 0 0 T3 IS_RS IB_RS dapcdc_core
CSRS S_RS 0 16p
CLRS V_RS 0 70f
IIRS 0 S_RS dc 0 ac 1

XBRV AVDD 0 PD IS_RV IB_RV C_RV P_RV dapcdc_bias
XRV AVDD 0 S_RV S_RV V_RV 0 0 RST_HI RST_HI PD 0 0 0 T3 IS_RV IB_RV dapcdc_core
CSRV S_RV 0 16p
CLRV V_RV 0 70f
IIRV 0 V_RV dc 0 ac 1

* integrating loop, C_int feedback, reset switches open (the hold switches
* stay closed, so the held gates have a DC path for the operating point)
* The inductors hold SENSE and the floating PMOS gate at their reset values
* for the operating point and are open at the loop's crossover. The gate is
* reached by its hierarchical name, so the drawn core labels net pgate.
XBIS AVDD 0 PD IS_IS IB_IS C_IS P_IS dapcdc_bias
XIS AVDD 0 S_IS S_IS V_IS 0 0 RST_HI RST_LO PD 0 0 0 T3 IS_IS IB_IS dapcdc_core
CSIS S_IS 0 16p
CLIS V_IS 0 70f
LFIS S_IS V_IS 1e9
LPIS xis.xint.pgate IB_IS 1e9
IIIS 0 S_IS dc 0 ac 1

XBIV AVDD 0 PD IS_IV IB_IV C_IV P_IV dapcdc_bias
XIV AVDD 0 S_IV S_IV V_IV 0 0 RST_HI RST_LO PD 0 0 0 T3 IS_IV IB_IV dapcdc_core
CSIV S_IV 0 16p
CLIV V_IV 0 70f
LFIV S_IV V_IV 1e9
LPIV xiv.xint.pgate IB_IV 1e9
IIIV 0 V_IV dc 0 ac 1

* Four references side by side need a hint to find their running state at
* the operating point rather than the zero-current one.
.nodeset v(xbrs.vbn)=0.35 v(xbrs.d2)=0.35 v(xbrs.vbp)={vdd-0.33} v(xbrs.dleft)={vdd-0.34}
+ v(xbrs.degen)={vdd-0.08} v(xbrs.start)=0.02
.nodeset v(xbrv.vbn)=0.35 v(xbrv.d2)=0.35 v(xbrv.vbp)={vdd-0.33} v(xbrv.dleft)={vdd-0.34}
+ v(xbrv.degen)={vdd-0.08} v(xbrv.start)=0.02
.nodeset v(xbis.vbn)=0.35 v(xbis.d2)=0.35 v(xbis.vbp)={vdd-0.33} v(xbis.dleft)={vdd-0.34}
+ v(xbis.degen)={vdd-0.08} v(xbis.start)=0.02
.nodeset v(xbiv.vbn)=0.35 v(xbiv.d2)=0.35 v(xbiv.vbp)={vdd-0.33} v(xbiv.dleft)={vdd-0.34}
+ v(xbiv.degen)={vdd-0.08} v(xbiv.start)=0.02

* the references' comparator and phase outputs into diode loads
XMC_RS C_RS C_RS AVDD AVDD sg13_lv_pmos w=2u l=1u
XMP_RS P_RS P_RS AVDD AVDD sg13_lv_pmos w=1u l=2u
XMC_RV C_RV C_RV AVDD AVDD sg13_lv_pmos w=2u l=1u
XMP_RV P_RV P_RV AVDD AVDD sg13_lv_pmos w=1u l=2u
XMC_IS C_IS C_IS AVDD AVDD sg13_lv_pmos w=2u l=1u
XMP_IS P_IS P_IS AVDD AVDD sg13_lv_pmos w=1u l=2u
XMC_IV C_IV C_IV AVDD AVDD sg13_lv_pmos w=2u l=1u
XMP_IV P_IV P_IV AVDD AVDD sg13_lv_pmos w=1u l=2u

.control
op
let vx = v(s_rs)
echo "vx_v = $&vx"

ac dec 40 1k 1g

* reset loop
let zss = v(s_rs)
let zvs = v(v_rs)
let zsv = v(s_rv)
let zvv = v(v_rv)
let det = zss * zvv - zsv * zvs
let yss = zvv / det
let ysv = -zsv / det
let yvs = -zvs / det
let yvv = zss / det
let t_reset = -ysv * (yvs - ysv) / (yss * yvv - ysv * ysv)
let tmag_reset = mag(t_reset)
let tph_reset = 180 / pi * cph(t_reset)

* integrating loop
let zss = v(s_is)
let zvs = v(v_is)
let zsv = v(s_iv)
let zvv = v(v_iv)
let det = zss * zvv - zsv * zvs
let yss = zvv / det
let ysv = -zsv / det
let yvs = -zvs / det
let yvv = zss / det
let gint = real(yvs - ysv) * 1e6
let t_int = -ysv * (yvs - ysv) / (yss * yvv - ysv * ysv)
let tmag_int = mag(t_int)
let tph_int = 180 / pi * cph(t_int)

meas ac ugf_reset_hz when tmag_reset=1 cross=last
meas ac loop_phase_reset_deg find tph_reset at=ugf_reset_hz
meas ac ugf_int_hz when tmag_int=1 cross=last
meas ac loop_phase_int_deg find tph_int at=ugf_int_hz
meas ac gm_us find gint at=100k

let pm_reset = 180 + loop_phase_reset_deg
let pm_int = 180 + loop_phase_int_deg
let pm = pm_reset
if pm_int < pm_reset
  let pm = pm_int
end
echo "pm_reset_deg = $&pm_reset"
echo "pm_int_deg = $&pm_int"
echo "phase_margin_deg = $&pm"
.endc
.end
