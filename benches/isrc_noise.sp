* dapcdc reference noise frozen at a resample: held gates at the slow corner

* The current sources sample, with the core's integrator in reset on SENSE,
* and .noise gives the spectrum of the period error that one sample freezes:
* half the sum of the sink's and the source's relative current errors. KN and
* KP are the held currents' relative change per volt on gn and gp at this
* corner (from an operating point with 1 mV on each main gate, schematic).
* The resistors of the kit make noise here (body thermal and 1/f, listed in
* the run's contributions). The default solver is used, as KLU breaks .noise.
* Runs outside sign-off (make reference-noise).
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -20
.param vdd=1.08 kn=8.265 kp=4.184
.option method=gear reltol=1e-5 abstol=1e-13 itl1=2000 gminsteps=50
.include sg13g2_stdcell.spice
.include ../../spice/dapcdc_bias.sp
.include ../../spice/dapcdc_isrc.sp
.include ../../spice/dapcdc_integrator.sp
.include ../../spice/dapcdc_core.sp

Vdd avdd 0 {vdd}
Vpd pd 0 0
Vac acin 0 dc 0 ac 1
Rac acin 0 1k
Xbias avdd 0 pd ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
Xcore avdd 0 iout sense vint 0 0 smp rst pd 0 0 0 trim3 ib_isrc ib_int dapcdc_core
Vmeas iout sense 0
Csense sense 0 16p
Vtrim3 trim3 0 {vdd}
Vrst rst 0 {vdd}
Vsmp smp 0 {vdd}
Berror error 0 V = 0.5 * (kn * v(xcore.xisrc.gn) - kp * v(xcore.xisrc.gp))

.control
op
let gn = v(xcore.xisrc.gn)
let gp = v(xcore.xisrc.gp)
echo "gn_v = $&gn"
echo "gp_v = $&gp"
noise v(error) vac dec 20 0.1 10g
setplot noise1
wrdata isrc_noise.dat onoise_spectrum
.endc
.end
