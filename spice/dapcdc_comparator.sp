* dapcdc_comparator: auto-zeroed inverter comparator, current-limited second stage
.subckt dapcdc_comparator AVDD AVSS VINT RST CMP IB_CMP

* bias
* 0.25 uA diode, mirrored 2:1 into each stage
XMb IB_CMP IB_CMP AVDD AVDD sg13_lv_pmos w=2u l=1u

* input coupling and auto-zero
* In reset the first stage is self-biased and VINT sits at the integrator's
* reset level, so the capacitor stores the difference and the comparator trips
* when VINT returns to that level, at every corner. 0.5 pF keeps the drift
* from the open switch's leakage under 20 mV/ms at the fast corner.
XCc VINT cin cap_cmim w=18u l=18u
XMaz cin RST o1 AVSS sg13_lv_nmos w=0.3u l=1u

* first stage, 0.5 uA
XMp1 o1 IB_CMP AVDD AVDD sg13_lv_pmos w=4u l=1u
XMn1 o1 cin AVSS AVSS sg13_lv_nmos w=1u l=0.5u

* second stage
* Current-limited to 0.5 uA, so its mid-rail input at reset draws no crowbar.
XMp2 o2 IB_CMP AVDD AVDD sg13_lv_pmos w=4u l=1u
XMn2 o2 o1 AVSS AVSS sg13_lv_nmos w=1u l=0.13u
XMr o2 RST AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u

* output
Xo1 o2b o2 AVDD AVSS sg13g2_inv_1
Xo2 CMP o2b AVDD AVSS sg13g2_inv_1

* wire load estimate
Cw_cin cin AVSS 3f
Cw_o1 o1 AVSS 2f
Cw_o2 o2 AVSS 2f
.ends dapcdc_comparator
