* dapcdc_bias: PMOS beta multiplier in weak inversion, self-cascode NMOS mirrors

.subckt dapcdc_bias AVDD AVSS PD IB_ISRC IB_INT IB_CMP IB_PHASE

* power-down complement
Xinv_pd pd_b PD AVDD AVSS sg13g2_inv_1

* core pair, unit 40u/2u, K = 8
* The K side sits in its own n-well tied to degen, so the 70 mV across the
* resistor does not body-bias it.
XMP_diode vbp vbp AVDD AVDD sg13_lv_pmos w=40u l=2u ng=2
XMP_k0 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2
XMP_k1 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2
XMP_k2 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2
XMP_k3 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2
XMP_k4 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2
XMP_k5 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2
XMP_k6 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2
XMP_k7 d2 vbp degen degen sg13_lv_pmos w=40u l=2u ng=2

* reference resistor
XR_ref0 AVDD r1 AVSS rppd w=0.5u l=35u b=0
XR_ref1 r1 r2 AVSS rppd w=0.5u l=35u b=0
XR_ref2 r2 r3 AVSS rppd w=0.5u l=35u b=0
XR_ref3 r3 degen AVSS rppd w=0.5u l=35u b=0

* branch switches, open in power-down
XMS_left dleft PD vbp AVDD sg13_lv_pmos w=1u l=0.5u
XMS_right d2 pd_b vbn AVSS sg13_lv_nmos w=1u l=0.13u

* NMOS mirror, self-cascode units (bottom 2u/8u, top 16u/1u per uA)
XMN_diode_b xdiode vbn AVSS AVSS sg13_lv_nmos w=2u l=8u
XMN_diode_t vbn vbn xdiode AVSS sg13_lv_nmos w=16u l=1u
XMN_left_b xleft vbn AVSS AVSS sg13_lv_nmos w=2u l=8u
XMN_left_t dleft vbn xleft AVSS sg13_lv_nmos w=16u l=1u

* outputs, half and quarter copies from series bottoms
XMO_isrc_b xisrc vbn AVSS AVSS sg13_lv_nmos w=2u l=8u
XMO_isrc_t IB_ISRC vbn xisrc AVSS sg13_lv_nmos w=16u l=1u
XMO_int_b0 xint0 vbn AVSS AVSS sg13_lv_nmos w=2u l=8u
XMO_int_b1 xint vbn xint0 AVSS sg13_lv_nmos w=2u l=8u
XMO_int_t IB_INT vbn xint AVSS sg13_lv_nmos w=16u l=1u
XMO_cmp_b0 xcmp0 vbn AVSS AVSS sg13_lv_nmos w=2u l=8u
XMO_cmp_b1 xcmp1 vbn xcmp0 AVSS sg13_lv_nmos w=2u l=8u
XMO_cmp_b2 xcmp2 vbn xcmp1 AVSS sg13_lv_nmos w=2u l=8u
XMO_cmp_b3 xcmp vbn xcmp2 AVSS sg13_lv_nmos w=2u l=8u
XMO_cmp_t IB_CMP vbn xcmp AVSS sg13_lv_nmos w=16u l=1u
XMO_phase_b0 xphase0 vbn AVSS AVSS sg13_lv_nmos w=2u l=8u
XMO_phase_b1 xphase1 vbn xphase0 AVSS sg13_lv_nmos w=2u l=8u
XMO_phase_b2 xphase2 vbn xphase1 AVSS sg13_lv_nmos w=2u l=8u
XMO_phase_b3 xphase vbn xphase2 AVSS sg13_lv_nmos w=2u l=8u
XMO_phase_t IB_PHASE vbn xphase AVSS sg13_lv_nmos w=16u l=1u

* power-down clamps
XMC_vbp vbp pd_b AVDD AVDD sg13_lv_pmos w=0.5u l=0.5u
XMC_vbn vbn PD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u

* start-up
* start is left high in power-down so the kick fires as soon as PD falls.
* pd_b opens the sense and kick paths instead, which keeps that state free of current.
XMU_pull0 pull1 vbn AVDD AVDD sg13_lv_pmos w=0.15u l=20u
XMU_pull1 pull2 vbn pull1 AVDD sg13_lv_pmos w=0.15u l=20u
XMU_pull2 pull3 vbn pull2 AVDD sg13_lv_pmos w=0.15u l=20u
XMU_pull3 pull4 vbn pull3 AVDD sg13_lv_pmos w=0.15u l=20u
XMU_pull4 start vbn pull4 AVDD sg13_lv_pmos w=0.15u l=20u
XMU_sense start vbn sense_src AVSS sg13_lv_nmos w=0.15u l=8u
XMU_sense_en sense_src pd_b AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u
XMU_kick vbp start kick AVSS sg13_lv_nmos w=0.15u l=0.13u
XMU_kick_en kick pd_b AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u

.ends dapcdc_bias
