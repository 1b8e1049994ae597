* dapcdc_phase: relaxation loop logic with blanking and non-overlapping phases
.subckt dapcdc_phase AVDD AVSS CMP RUN IB_PHASE PHI1 PHI2

* phase latch
* Transparent while not blanked, so the phase follows the comparator: CMP high
* ends phi1 and CMP low ends phi2. In reset it is loaded with 1, so the run
* edge starts the loop in phi1.
Xd d CMP RUN AVDD AVSS sg13g2_nand2_1
Xg gate blank RUN AVDD AVSS sg13g2_nand2_1
Xq q d gate AVDD AVSS sg13g2_dlhq_1
Xqn qn q AVDD AVSS sg13g2_inv_1
Xs s q RUN AVDD AVSS sg13g2_and2_1

* blanking one-shot
* Every edge of s (the run edge and each phase change) opens the latch only
* after the current-starved delay, about 250 ns.
* long L mirrors, 0.125 uA in the NMOS leg doubled again at the pull-down
XMbp IB_PHASE IB_PHASE AVDD AVDD sg13_lv_pmos w=1u l=2u
XMbp2 ibn IB_PHASE AVDD AVDD sg13_lv_pmos w=0.5u l=2u
XMbn ibn ibn AVSS AVSS sg13_lv_nmos w=0.5u l=2u
XMsp1 sp IB_PHASE AVDD AVDD sg13_lv_pmos w=1u l=2u
XMsp2 dly s sp AVDD sg13_lv_pmos w=0.3u l=0.13u
XMsn2 dly s sn AVSS sg13_lv_nmos w=0.3u l=0.13u
XMsn1 sn ibn AVSS AVSS sg13_lv_nmos w=1u l=2u
* 0.1 pF: 250 ns at 0.25 uA to half supply
XCd dly AVSS cap_cmim w=8u l=8u
Xsd sd dly AVDD AVSS sg13g2_inv_1
Xb blank s sd AVDD AVSS sg13g2_xor2_1

* non-overlapping phases
Xsb sb s AVDD AVSS sg13g2_inv_1
Xtb tb qn RUN AVDD AVSS sg13g2_nand2_1
Xn1 p1 sb p2d AVDD AVSS sg13g2_nor2_1
Xn2 p2 tb p1d AVDD AVSS sg13g2_nor2_1
Xd1 p1d p1 AVDD AVSS sg13g2_dlygate4sd1_1
Xd2 p2d p2 AVDD AVSS sg13g2_dlygate4sd1_1
Xo1 PHI1 p1 AVDD AVSS sg13g2_buf_2
Xo2 PHI2 p2 AVDD AVSS sg13g2_buf_2
.ends dapcdc_phase
