* dapcdc_core: integration current sources and integrator, the drawn core
.subckt dapcdc_core AVDD AVSS SENSE VINT PHI1 PHI2 SMP RST TRIM0 TRIM1 TRIM2 TRIM3
+ IB_ISRC IB_INT
Xisrc AVDD AVSS SENSE PHI1 PHI2 SMP TRIM0 TRIM1 TRIM2 TRIM3 IB_ISRC dapcdc_isrc
Xint AVDD AVSS SENSE VINT RST IB_INT dapcdc_integrator
.ends dapcdc_core
