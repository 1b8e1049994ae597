* dapcdc droop: held integration currents over 150 us of hold


Vdd avdd 0 {vdd}
Vpd pd 0 0
Xbias avdd 0 pd ib_isrc ib_int ib_cmp ib_phase dapcdc_bias

* core, its integrator in reset holding SENSE, the sink held into it
Xcore avdd 0 iout sense vint phi1 phi2 smp rst pd 0 0 0 trim3 ib_isrc ib_int dapcdc_core
Vmeas iout sense 0
Csense sense 0 16p
Cvint vint 0 70f
Vtrim3 trim3 0 {vdd}
Vrst rst 0 {vdd}
Vphi2 phi2 0 0

* controls through 1 kOhm, 1 ns edges: sample to 3 us, hold to 153 us
Vsmp smp_src 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
Vphi1 phi1_src 0 pwl(0 0 3.1u 0 3.101u {vdd})
Rsmp smp_src smp 1k
Rphi1 phi1_src phi1 1k

.control
save i(vmeas) v(sense) v(xcore.xisrc.sn) v(avdd) v(xcore.xisrc.sp)
tran 20n 153.1u 0 1u

* Both sources hold at once. The sink's current is read at SENSE and the
* source's, steered to its dump node, from the drop across its degeneration.
let isource = v(avdd) - v(xcore.xisrc.sp)
meas tran sink_start find i(vmeas) at=3.3u
meas tran sink_end find i(vmeas) at=153u
meas tran source_start find isource at=3.3u
meas tran source_end find isource at=153u
meas tran vx find v(sense) at=3u
let droop_sink = 100 * abs((sink_end - sink_start) / sink_start)
let droop_source = 100 * abs((source_end - source_start) / source_start)
let droop = max(droop_sink, droop_source)
let sink_ua = -1e6 * sink_start
echo "vx_v = $&vx"
echo "sink_ua = $&sink_ua"
echo "droop_sink_pct = $&droop_sink"
echo "droop_source_pct = $&droop_source"
echo "droop_pct = $&droop"
.endc
.end
