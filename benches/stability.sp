dapcdc integrator stability, reset and integrating loops

* The loop closes inside the block, so no wire can be cut from here. We take
* the return ratio of the inverter's transconductance from the SENSE-VINT
* two-port instead, T = -Y_SV (Y_VS - Y_SV) / (Y_SS Y_VV - Y_SV^2), where the
* non-reciprocal part Y_VS - Y_SV is the transconductance. Each configuration
* is built twice, once driven at SENSE and once at VINT, to get both columns
* of Z from one AC run.

* supplies and controls
VDD AVDD 0 {vdd}
VDDR AVDD_R 0 {vdd}
VRSTH RST_HI 0 {vdd}
VRSTL RST_LO 0 0

* reset loop, unity feedback through the reset switch
* SENSE carries 16 pF, VINT the comparator input and wiring (70 fF).
IBRS IB_RS 0 0.5u
CSRS S_RS 0 16p
CLRS V_RS 0 70f
XRS AVDD_R 0 S_RS V_RS RST_HI IB_RS dapcdc_integrator
IIRS 0 S_RS dc 0 ac 1

IBRV IB_RV 0 0.5u
CSRV S_RV 0 16p
CLRV V_RV 0 70f
XRV AVDD 0 S_RV V_RV RST_HI IB_RV dapcdc_integrator
IIRV 0 V_RV dc 0 ac 1

* integrating loop, C_int feedback, switches open
* The inductors hold SENSE and the floating PMOS gate at their reset values
* for the operating point and are open at the loop's crossover. The gate is
* reached by its hierarchical name, so a drawn block must label net pgate.
IBIS IB_IS 0 0.5u
CSIS S_IS 0 16p
CLIS V_IS 0 70f
XIS AVDD 0 S_IS V_IS RST_LO IB_IS dapcdc_integrator
LFIS S_IS V_IS 1e9
LPIS xis.pgate IB_IS 1e9
IIIS 0 S_IS dc 0 ac 1

IBIV IB_IV 0 0.5u
CSIV S_IV 0 16p
CLIV V_IV 0 70f
XIV AVDD 0 S_IV V_IV RST_LO IB_IV dapcdc_integrator
LFIV S_IV V_IV 1e9
LPIV xiv.pgate IB_IV 1e9
IIIV 0 V_IV dc 0 ac 1

.control
op
let vx = v(s_rs)

* inverter current, less the 0.5 uA diode branch
let iint = (-i(vddr) - 0.5e-6) * 1e6
echo "vx_v = $&vx"
echo "iint_ua = $&iint"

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
