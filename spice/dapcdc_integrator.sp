* dapcdc_integrator: self-biased complementary inverter integrator
.subckt dapcdc_integrator AVDD AVSS SENSE VINT RST IB_INT

* inverter
* The NMOS is kept short on purpose. In this kit a short NMOS has the higher
* threshold (reverse short-channel effect), which holds V_X above 0.30 V at
* the fast corner while g_m stays high.
XMN VINT SENSE AVSS AVSS sg13_lv_nmos w=1.2u l=0.18u ng=1
XMP VINT pgate AVDD AVDD sg13_lv_pmos w=37.5u l=0.35u ng=15

* pmos gate coupling and bias diode
XCC SENSE pgate cap_cmim w=31.6u l=31.6u
XMD IB_INT IB_INT AVDD AVDD sg13_lv_pmos w=5u l=0.35u ng=2

* integrating capacitor, bottom plate on the output
* 20 pF keeps the largest step (3 pF at 1.32 V, cap bcs) to 0.22 V, so VINT
* stays off AVSS at the fast corner, where V_X is 0.34 V.
XCINT SENSE VINT cap_cmim w=115.4u l=115.4u

* reset switches
* The SENSE switch is long for the same reason. At l=0.5u its threshold is
* low enough to conduct well at V_X with a 1.08 V gate.
Xinv rst_b RST AVDD AVSS sg13g2_inv_1
XSW1 SENSE RST VINT AVSS sg13_lv_nmos w=2u l=0.5u ng=1
XSW2 pgate rst_b IB_INT AVDD sg13_lv_pmos w=1u l=0.13u ng=1

.ends dapcdc_integrator
