* dapcdc_isrc droop over 150 us of hold, sink then source

* supply and reference
Vdd avdd 0 {vdd}
* ideal reference, so the figure is the hold's own droop
Iref ib 0 1u

* SENSE held at the integrator's reset level
Vsense sense 0 0.45

* controls through 1 kOhm, 1 ns edges
* sample 0 to 3 us, sink holds into SENSE to 153 us, resample, source holds to 306 us
Vsmp smp_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 153.2u 0 153.201u {vdd} 156.2u {vdd} 156.201u 0)
Vphi1 phi1_src 0 pwl(0 0 3.1u 0 3.101u {vdd} 153.1u {vdd} 153.101u 0)
Vphi2 phi2_src 0 pwl(0 0 156.3u 0 156.301u {vdd} 306.3u {vdd} 306.301u 0)
Rsmp smp_src smp 1k
Rphi1 phi1_src phi1 1k
Rphi2 phi2_src phi2 1k

* middle trim code
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}

Xisrc avdd 0 sense phi1 phi2 smp trim0 trim1 trim2 trim3 ib dapcdc_isrc

* Leakage of each hold node is read from the PSP terminal currents of the
* devices that touch it: the held device's gate current (ige), and the hold
* switch's channel and gate-overlap current (ids, igs) and source junction (ijs),
* whose source terminal is the hold node. The MIM capacitor has no leakage model.
.save i(vsense) v(xisrc.gn) v(xisrc.gp)
.save @n.xisrc.xmsink.nsg13_lv_nmos[ige] @n.xisrc.xmsrc.nsg13_lv_pmos[ige]
.save @n.xisrc.xmhold_n.nsg13_lv_nmos[ids] @n.xisrc.xmhold_n.nsg13_lv_nmos[igs]
.save @n.xisrc.xmhold_n.nsg13_lv_nmos[ijs]
.save @n.xisrc.xmhold_p.nsg13_lv_nmos[ids] @n.xisrc.xmhold_p.nsg13_lv_nmos[igs]
.save @n.xisrc.xmhold_p.nsg13_lv_nmos[ijs]

.tran 20n 306.4u

.control
run

* held currents, 0.2 us after each hold starts and at its end
meas tran sink_start find i(vsense) at=3.3u
meas tran sink_end find i(vsense) at=153u
meas tran source_start find i(vsense) at=156.5u
meas tran source_end find i(vsense) at=306.2u
let droop_sink = 100 * abs((sink_end - sink_start) / sink_start)
let droop_source = 100 * abs((source_end - source_start) / source_start)
let droop = max(droop_sink, droop_source)
let sink_ua = -1e6 * sink_start
let source_ua = 1e6 * source_start
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "droop_sink_pct = $&droop_sink"
echo "droop_source_pct = $&droop_source"
echo "droop_pct = $&droop"

* leakage at the end of each hold, in pA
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
