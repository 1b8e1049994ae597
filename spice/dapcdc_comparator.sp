* dapcdc_comparator: auto-zeroed inverter comparator, current-limited second stage
.subckt dapcdc_comparator AVDD AVSS VINT RST CMP IB_CMP

* first stage bias, 0.25 uA diode mirrored 2:1
XMb IB_CMP IB_CMP AVDD AVDD sg13_lv_pmos w=2u l=1u

* second stage bias
* The second stage's load has its own gate line, fed through a 62 nA NMOS
* mirror. On the shared line its output swing kicked the first stage's load
* through the gate-drain capacitance, and the comparator chattered near its
* trip point.
XMbt bias_n IB_CMP AVDD AVDD sg13_lv_pmos w=0.5u l=1u
XMbn bias_n bias_n AVSS AVSS sg13_lv_nmos w=0.5u l=2u
XMbm bias_load bias_n AVSS AVSS sg13_lv_nmos w=0.5u l=2u
XMbl bias_load bias_load AVDD AVDD sg13_lv_pmos w=0.5u l=1u

* input coupling and auto-zero
* In reset the first stage is self-biased and VINT sits at the integrator's
* reset level, so the capacitor stores the difference and the comparator trips
* when VINT returns to that level, at every corner.
* LVS takes a MIM's top plate first. The layout puts it on cin, since it has
* less capacitance to the substrate and the bottom plate shields it from below.
XCc cin VINT cap_cmim w=18u l=18u
Xinv rst_b RST AVDD AVSS sg13g2_inv_1

* auto-zero switch, PMOS tee
* While open, the PMOS on cin has its gate at AVDD, at least 0.37 V above
* either end, and guard is held at AVSS, so o1's swing never reaches it. An
* NMOS here leaked up to 1 nA at the fast corner with cin swinging near AVSS.
XMaz1 cin rst_b guard AVDD sg13_lv_pmos w=0.3u l=0.13u
XMaz2 guard rst_b o1 AVDD sg13_lv_pmos w=0.3u l=0.13u
XMaz2n guard RST o1 AVSS sg13_lv_nmos w=0.15u l=0.13u
XMg guard rst_b AVSS AVSS sg13_lv_nmos w=0.15u l=1u

* first stage, 0.5 uA
* Short and narrow on purpose. The short NMOS has the higher threshold in this
* kit, which keeps the stored level at 0.35 V or more for the PMOS switch, and
* the small gate area keeps its gate current on cin to about 2 pA.
XMp1 o1 IB_CMP AVDD AVDD sg13_lv_pmos w=4u l=1u
XMn1 o1 cin AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u

* second stage, 0.5 uA
* A copy of the first stage's NMOS at the same current, so it flips where the
* first stage was auto-zeroed. Current-limited, so its input at the trip point
* in reset draws no crowbar. The load is 3u, not 4u, because the two mirrors
* of its bias line run high (0.69 uA with 4u at tt).
XMp2 o2 bias_load AVDD AVDD sg13_lv_pmos w=3u l=1u
XMn2 o2 o1 AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
XMr o2 RST AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u

* output
* The first inverter has long devices. o2 slews at about 0.1 V/ns from its
* 0.5 uA load, so a long inverter passes it with less crowbar current, and the
* kit's minimum-length inverter stopped the solver at this point at the slow
* corner (timestep too small, at every option tried).
XMo1n o2b o2 AVSS AVSS sg13_lv_nmos w=0.3u l=0.5u
XMo1p o2b o2 AVDD AVDD sg13_lv_pmos w=0.6u l=0.5u
Xo2 CMP o2b AVDD AVSS sg13g2_inv_1

.ends dapcdc_comparator
