* dapcdc_isrc: held integration current sources with trimmed replicas
.subckt dapcdc_isrc AVDD AVSS IOUT PHI1 PHI2 SMP PD TRIM0 TRIM1 TRIM2 TRIM3 IB_ISRC

* control complements
Xinv_phi1 phi1b PHI1 AVDD AVSS sg13g2_inv_1
Xinv_phi2 phi2b PHI2 AVDD AVSS sg13g2_inv_1
Xinv_pd pd_b PD AVDD AVSS sg13g2_inv_1
Xinv_trim0 trim0b TRIM0 AVDD AVSS sg13g2_inv_1
Xinv_trim1 trim1b TRIM1 AVDD AVSS sg13g2_inv_1
Xinv_trim2 trim2b TRIM2 AVDD AVSS sg13g2_inv_1
Xinv_trim3 trim3b TRIM3 AVDD AVSS sg13g2_inv_1

* trim DAC reference
* It keeps its current while the replicas are off, because the reference's
* output, once cut, took more than 3 us to recover and left 0.07% in the
* held current after a 27 us hold.
XMref IB_ISRC IB_ISRC AVDD AVDD sg13_lv_pmos w=12u l=1u ng=8

* trim DAC into the sink replica, 23 + 1 code fingers against 8, all 1.5 um wide
* Steps of 3.2% span -26% to +23% of code 8, because the reference runs 13%
* off at the slow and fast corners and mismatch adds up to 10% more. The
* mirror runs about 4% high (its outputs see a larger VSD than the diode), so
* code 8 (31 fingers) lands near 4 uA. Fingers of 1.5 um, not 0.5 um: the
* extracted core then holds 46 DAC devices instead of 142, which cuts the CPU
* time of every bench that holds it (bench-solver-cost.rst).
XMdac_base rtop IB_ISRC AVDD AVDD sg13_lv_pmos w=34.5u l=1u ng=23
XMdac0 dac0 IB_ISRC AVDD AVDD sg13_lv_pmos w=1.5u l=1u ng=1
XMdac1 dac1 IB_ISRC AVDD AVDD sg13_lv_pmos w=3u l=1u ng=2
XMdac2 dac2 IB_ISRC AVDD AVDD sg13_lv_pmos w=6u l=1u ng=4
XMdac3 dac3 IB_ISRC AVDD AVDD sg13_lv_pmos w=12u l=1u ng=8
XMbit0 rtop trim0b dac0 AVDD sg13_lv_pmos w=0.5u l=0.13u
XMbit1 rtop trim1b dac1 AVDD sg13_lv_pmos w=0.5u l=0.13u
XMbit2 rtop trim2b dac2 AVDD sg13_lv_pmos w=0.5u l=0.13u
XMbit3 rtop trim3b dac3 AVDD sg13_lv_pmos w=0.5u l=0.13u

* sink replica, with the copy's cascode bias on top
* XMshift sits one cascode V_GS above rn, so the copy's cascode holds the
* copy's drain at rn whatever the source replica's gate does (0.40 V at slow,
* 0.64 V at fast).
XMshift rtop rtop rn AVSS sg13_lv_nmos w=8u l=1u ng=4
XMrep_n rn rn srn AVSS sg13_lv_nmos w=8u l=4u ng=4
XRrep_n0 srn swn AVSS rppd w=0.5u l=138u b=0
XRrep_n1 srn swn AVSS rppd w=0.5u l=138u b=0
XRrep_n2 srn swn AVSS rppd w=0.5u l=138u b=0
XRrep_n3 srn swn AVSS rppd w=0.5u l=138u b=0
XMrep_n_sw swn SMP AVSS AVSS sg13_lv_nmos w=4u l=0.13u

* copy of the sink replica for the source side
* Both open their source path while holding, so that rn floats up
* instead of pulling the hold switch below gn.
XMcas rp rtop dc AVSS sg13_lv_nmos w=8u l=1u ng=4
XMcopy_n dc rn scn AVSS sg13_lv_nmos w=8u l=4u ng=4
XRcopy_n0 scn swc AVSS rppd w=0.5u l=138u b=0
XRcopy_n1 scn swc AVSS rppd w=0.5u l=138u b=0
XRcopy_n2 scn swc AVSS rppd w=0.5u l=138u b=0
XRcopy_n3 scn swc AVSS rppd w=0.5u l=138u b=0
XMcopy_n_sw swc SMP AVSS AVSS sg13_lv_nmos w=4u l=0.13u

* source replica, its switch matching the main source's
XMrep_p_sw rsw PD AVDD AVDD sg13_lv_pmos w=4u l=0.13u
XRrep_p0 rsw srp AVSS rppd w=0.5u l=394u b=0
XRrep_p1 rsw srp AVSS rppd w=0.5u l=394u b=0
XRrep_p2 rsw srp AVSS rppd w=0.5u l=394u b=0
XRrep_p3 rsw srp AVSS rppd w=0.5u l=394u b=0
XMrep_p rp rp srp AVDD sg13_lv_pmos w=8u l=1u ng=4

* hold switches and capacitors
XMhold_n rn SMP gn AVSS sg13_lv_nmos w=2u l=0.13u
XMhold_p rp SMP gp AVSS sg13_lv_nmos w=2u l=0.13u
XChold_n gn AVSS cap_cmim w=81.6u l=81.6u
XChold_p gp AVDD cap_cmim w=63.2u l=63.2u

* power-down parking
* The replica nodes are parked, and the held gates follow through the hold
* switches, which the sequencer keeps closed in power-down. A park device on
* gn or gp itself would leak 0.3 to 1 nA into it at the fast corner.
XMpark_n rn PD AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
XMpark_p rp pd_b AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u

* main sink, its series switch opens in power-down
XMsink dn gn sn AVSS sg13_lv_nmos w=2u l=4u
XRsink sn sws AVSS rppd w=0.5u l=138u b=0
XMsink_sw sws pd_b AVSS AVSS sg13_lv_nmos w=1u l=0.13u

* main source, its series switch opens in power-down
XMsrc_sw ssw PD AVDD AVDD sg13_lv_pmos w=1u l=0.13u
XRsrc ssw sp AVSS rppd w=0.5u l=394u b=0
XMsrc dp gp sp AVDD sg13_lv_pmos w=2u l=1u

* steering
XMst1 dn PHI1 IOUT AVSS sg13_lv_nmos w=0.3u l=0.13u
XMst1b dn phi1b dumpn AVSS sg13_lv_nmos w=1u l=0.13u
XMst2 dp PHI2 IOUT AVSS sg13_lv_nmos w=1u l=0.13u
XMst2p dp phi2b IOUT AVDD sg13_lv_pmos w=1u l=0.13u
XMst2b dp phi2b dumpp AVSS sg13_lv_nmos w=1u l=0.13u

* dump nodes
XMdumpn AVDD AVDD dumpn AVSS sg13_lv_nmos w=0.15u l=4u
XMdumpp dumpp dumpp AVSS AVSS sg13_lv_nmos w=0.5u l=2u

.ends dapcdc_isrc
