* dapcdc_capsel: capacitor selection and drivers
.subckt dapcdc_capsel AVDD AVSS SENSE PHI1 SELREF SELX DRREF DRX

* offset capacitor, always driven
* 0.5 pF, half the planned value, to keep the reference phase's step small.
* Top plate on SENSE keeps the bottom-plate parasitic on the driven side.
XCoff SENSE droff cap_cmim w=18.2u l=18.2u
* buf_2 settles 0.5 pF in a few ns
Xdoff droff PHI1 AVDD AVSS sg13g2_buf_2

* select inverters
Xisr selref_b SELREF AVDD AVSS sg13g2_inv_1
Xisx selx_b SELX AVDD AVSS sg13g2_inv_1

* reference path: PHI1 through a transmission gate when selected, else AVSS
* minimum gates, the load is one buffer input
XMtrn dref_in SELREF PHI1 AVSS sg13_lv_nmos w=0.5u l=0.13u
XMtrp dref_in selref_b PHI1 AVDD sg13_lv_pmos w=1u l=0.13u
XMgrn dref_in selref_b AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u
* buf_8 keeps tau under 20 ns on 12 pF of pin load
Xdref DRREF dref_in AVDD AVSS sg13g2_buf_8

* sensor path
XMtxn dx_in SELX PHI1 AVSS sg13_lv_nmos w=0.5u l=0.13u
XMtxp dx_in selx_b PHI1 AVDD sg13_lv_pmos w=1u l=0.13u
XMgxn dx_in selx_b AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u
Xdx DRX dx_in AVDD AVSS sg13g2_buf_8

.ends dapcdc_capsel
