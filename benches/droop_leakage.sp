* dapcdc droop leakage: hold-node leakage by device, schematic, fast corner

* This diagnostic reaches devices by name, which an extracted netlist
* renumbers, so it holds the schematic and runs outside sign-off
* (make droop-leakage). The stimulus is that of benches/droop.sp.
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32
.option method=gear reltol=1e-5 abstol=1e-13
.include sg13g2_stdcell.spice
.include ../../spice/dapcdc_bias.sp
.include ../../spice/dapcdc_isrc.sp
.include ../../spice/dapcdc_integrator.sp

Vdd avdd 0 {vdd}
Vpd pd 0 0
Xbias avdd 0 pd ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_cmp ib_cmp ib_cmp avdd avdd sg13_lv_pmos w=2u l=1u
XMload_phase ib_phase ib_phase avdd avdd sg13_lv_pmos w=1u l=2u

* the core as its schematic, so the devices keep their names
Xisrc avdd 0 iout phi1 phi2 smp pd 0 0 0 trim3 ib_isrc dapcdc_isrc
Xint avdd 0 sense vint rst ib_int dapcdc_integrator
Vmeas iout sense 0
Csense sense 0 16p
Cvint vint 0 70f
Vtrim3 trim3 0 {vdd}
Vrst rst 0 {vdd}

Vsmp smp_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 153.2u 0 153.201u {vdd} 156.2u {vdd} 156.201u 0)
Vphi1 phi1_src 0 pwl(0 0 3.1u 0 3.101u {vdd} 153.1u {vdd} 153.101u 0)
Vphi2 phi2_src 0 pwl(0 0 156.3u 0 156.301u {vdd} 306.3u {vdd} 306.301u 0)
Rsmp smp_src smp 1k
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k

* Leakage of each hold node is read from the PSP terminal currents of the
* devices that touch it: the held device's gate current (ige), and the hold
* switch's channel and gate-overlap current (ids, igs) and source junction
* (ijs), whose source terminal is the hold node. The MIM capacitor has no
* leakage model.
.save i(vmeas) v(xisrc.gn) v(xisrc.gp)
.save @n.xisrc.xmsink.nsg13_lv_nmos[ige] @n.xisrc.xmsrc.nsg13_lv_pmos[ige]
.save @n.xisrc.xmhold_n.nsg13_lv_nmos[ids] @n.xisrc.xmhold_n.nsg13_lv_nmos[igs]
.save @n.xisrc.xmhold_n.nsg13_lv_nmos[ijs]
.save @n.xisrc.xmhold_p.nsg13_lv_nmos[ids] @n.xisrc.xmhold_p.nsg13_lv_nmos[igs]
.save @n.xisrc.xmhold_p.nsg13_lv_nmos[ijs]

.control
tran 20n 306.4u

meas tran gn_gate find @n.xisrc.xmsink.nsg13_lv_nmos[ige] at=153u
meas tran gn_channel find @n.xisrc.xmhold_n.nsg13_lv_nmos[ids] at=153u
meas tran gn_overlap find @n.xisrc.xmhold_n.nsg13_lv_nmos[igs] at=153u
meas tran gn_junction find @n.xisrc.xmhold_n.nsg13_lv_nmos[ijs] at=153u
meas tran gp_gate find @n.xisrc.xmsrc.nsg13_lv_pmos[ige] at=306.2u
meas tran gp_channel find @n.xisrc.xmhold_p.nsg13_lv_nmos[ids] at=306.2u
meas tran gp_overlap find @n.xisrc.xmhold_p.nsg13_lv_nmos[igs] at=306.2u
meas tran gp_junction find @n.xisrc.xmhold_p.nsg13_lv_nmos[ijs] at=306.2u
let leak_gn_gate = 1e12 * abs(gn_gate)
let leak_gn_switch = 1e12 * abs(gn_channel + gn_overlap)
let leak_gn_junction = 1e12 * abs(gn_junction)
let leak_gp_gate = 1e12 * abs(gp_gate)
let leak_gp_switch = 1e12 * abs(gp_channel + gp_overlap)
let leak_gp_junction = 1e12 * abs(gp_junction)
echo "leak_gn_gate_pa = $&leak_gn_gate"
echo "leak_gn_switch_pa = $&leak_gn_switch"
echo "leak_gn_junction_pa = $&leak_gn_junction"
echo "leak_gp_gate_pa = $&leak_gp_gate"
echo "leak_gp_switch_pa = $&leak_gp_switch"
echo "leak_gp_junction_pa = $&leak_gp_junction"

* held gate drift, for a cross-check against the leakage
meas tran gn_start find v(xisrc.gn) at=3.3u
meas tran gn_end find v(xisrc.gn) at=153u
meas tran gp_start find v(xisrc.gp) at=156.5u
meas tran gp_end find v(xisrc.gp) at=306.2u
let drift_gn = 1e6 * (gn_end - gn_start)
let drift_gp = 1e6 * (gp_end - gp_start)
echo "drift_gn_uv = $&drift_gn"
echo "drift_gp_uv = $&drift_gp"
.endc
.end
