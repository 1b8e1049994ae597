* dapcdc_isrc: held integration current sources with trimmed replicas
.subckt dapcdc_isrc AVDD AVSS SENSE PHI1 PHI2 SMP TRIM0 TRIM1 TRIM2 TRIM3 IB_ISRC

* control complements
Xinv_phi1 phi1b PHI1 AVDD AVSS sg13g2_inv_1
Xinv_phi2 phi2b PHI2 AVDD AVSS sg13g2_inv_1
Xinv_trim0 trim0b TRIM0 AVDD AVSS sg13g2_inv_1
Xinv_trim1 trim1b TRIM1 AVDD AVSS sg13g2_inv_1
Xinv_trim2 trim2b TRIM2 AVDD AVSS sg13g2_inv_1
Xinv_trim3 trim3b TRIM3 AVDD AVSS sg13g2_inv_1

* trim DAC reference, cut while holding
XMref pref pref AVDD AVDD sg13_lv_pmos w=12.5u l=1u ng=25
XMref_sw pref SMP IB_ISRC AVSS sg13_lv_nmos w=1u l=0.13u
XMref_off pref SMP AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u

* trim DAC into the sink replica, 72 + 3 code fingers against 25
* Steps of 3% span -25% to +22% of code 8, because the reference runs 13% off
* at the slow and fast corners and mismatch adds up to 10% more. The mirror
* runs about 4% high (its outputs see a larger VSD than the diode), so code 8
* (96 fingers) lands near 4 uA.
XMdac_base rn pref AVDD AVDD sg13_lv_pmos w=36u l=1u ng=72
XMdac0 dac0 pref AVDD AVDD sg13_lv_pmos w=1.5u l=1u ng=3
XMdac1 dac1 pref AVDD AVDD sg13_lv_pmos w=3u l=1u ng=6
XMdac2 dac2 pref AVDD AVDD sg13_lv_pmos w=6u l=1u ng=12
XMdac3 dac3 pref AVDD AVDD sg13_lv_pmos w=12u l=1u ng=24
XMbit0 rn trim0b dac0 AVDD sg13_lv_pmos w=0.5u l=0.13u
XMbit1 rn trim1b dac1 AVDD sg13_lv_pmos w=0.5u l=0.13u
XMbit2 rn trim2b dac2 AVDD sg13_lv_pmos w=0.5u l=0.13u
XMbit3 rn trim3b dac3 AVDD sg13_lv_pmos w=0.5u l=0.13u

* sink replica and its copy for the source side
* Both open their source path while holding, so that rn floats up
* instead of pulling the hold switch below gn.
XMrep_n rn rn srn AVSS sg13_lv_nmos w=8u l=4u ng=4
XRrep_n srn swn AVSS rppd w=0.5u l=138u b=0 m=4
XMrep_n_sw swn SMP AVSS AVSS sg13_lv_nmos w=4u l=0.13u
XMcopy_n rp rn scn AVSS sg13_lv_nmos w=8u l=4u ng=4
XRcopy_n scn swc AVSS rppd w=0.5u l=138u b=0 m=4
XMcopy_n_sw swc SMP AVSS AVSS sg13_lv_nmos w=4u l=0.13u

* source replica
XRrep_p AVDD srp AVSS rppd w=0.5u l=394u b=0 m=4
XMrep_p rp rp srp AVDD sg13_lv_pmos w=8u l=1u ng=4

* hold switches and capacitors
XMhold_n rn SMP gn AVSS sg13_lv_nmos w=2u l=0.13u
XMhold_p rp SMP gp AVSS sg13_lv_nmos w=2u l=0.13u
XChold_n gn AVSS cap_cmim w=81.6u l=81.6u
XChold_p gp AVDD cap_cmim w=63.2u l=63.2u

* main sink, the series switch matches the replica's
XMsink dn gn sn AVSS sg13_lv_nmos w=2u l=4u
XRsink sn sws AVSS rppd w=0.5u l=138u b=0
XMsink_sw sws AVDD AVSS AVSS sg13_lv_nmos w=1u l=0.13u

* main source
XRsrc AVDD sp AVSS rppd w=0.5u l=394u b=0
XMsrc dp gp sp AVDD sg13_lv_pmos w=2u l=1u

* steering
XMst1 dn PHI1 SENSE AVSS sg13_lv_nmos w=0.3u l=0.13u
XMst1b dn phi1b dumpn AVSS sg13_lv_nmos w=1u l=0.13u
XMst2 dp PHI2 SENSE AVSS sg13_lv_nmos w=1u l=0.13u
XMst2p dp phi2b SENSE AVDD sg13_lv_pmos w=1u l=0.13u
XMst2b dp phi2b dumpp AVSS sg13_lv_nmos w=1u l=0.13u

* dump nodes
XMdumpn AVDD AVDD dumpn AVSS sg13_lv_nmos w=0.15u l=4u
XMdumpp dumpp dumpp AVSS AVSS sg13_lv_nmos w=0.5u l=2u

* wire load estimate
Cw_gn gn AVSS 5f
Cw_gp gp AVSS 5f
Cw_rn rn AVSS 5f
Cw_rp rp AVSS 5f
Cw_pref pref AVSS 5f
Cw_dn dn AVSS 3f
Cw_dp dp AVSS 3f
Cw_dumpn dumpn AVSS 2f
Cw_dumpp dumpp AVSS 2f
.ends dapcdc_isrc
