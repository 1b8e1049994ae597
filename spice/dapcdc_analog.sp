* dapcdc_analog: the analog macro
.subckt dapcdc_analog AVDD AVSS SENSE DRX DRREF PHI PD TRIM0 TRIM1 TRIM2 TRIM3
+ RST SMP RUN SELREF SELX
Xbias AVDD AVSS PD ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
Xcore AVDD AVSS SENSE SENSE vint phi1 phi2 SMP RST PD TRIM0 TRIM1 TRIM2 TRIM3 ib_isrc
+ ib_int dapcdc_core
Xcmp AVDD AVSS vint RST cmp ib_cmp dapcdc_comparator
Xphase AVDD AVSS cmp RUN ib_phase phi1 phi2 dapcdc_phase
Xsel AVDD AVSS SENSE phi1 SELREF SELX DRREF DRX dapcdc_capsel
Xphi PHI phi1 AVDD AVSS sg13g2_buf_1

* wire load estimate
Cw_vint vint AVSS 10f
Cw_phi1 phi1 AVSS 10f
Cw_phi2 phi2 AVSS 10f
Cw_cmp cmp AVSS 3f
.ends dapcdc_analog
