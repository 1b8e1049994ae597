* dapcdc_core: integration current sources and integrator, the drawn core
* IOUT and SENSE are joined at the level above, so a bench can measure the
* held current with the core's own integrator holding SENSE.
.subckt dapcdc_core AVDD AVSS IOUT SENSE VINT PHI1 PHI2 SMP RST PD TRIM0 TRIM1 TRIM2
+ TRIM3 IB_ISRC IB_INT
Xisrc AVDD AVSS IOUT PHI1 PHI2 SMP PD TRIM0 TRIM1 TRIM2 TRIM3 IB_ISRC dapcdc_isrc
Xint AVDD AVSS SENSE VINT RST IB_INT dapcdc_integrator
.ends dapcdc_core
