* dapcdc margins: held currents with IOUT 50 mV either side of V_X


Vdd avdd 0 {vdd}
Vpd pd 0 0

* reference, its comparator and phase outputs into diode loads
Xbias avdd 0 pd ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_cmp ib_cmp ib_cmp avdd avdd sg13_lv_pmos w=2u l=1u
XMload_phase ib_phase ib_phase avdd avdd sg13_lv_pmos w=1u l=2u

* core, its integrator in reset holding SENSE at V_X, IOUT offset from it
Xcore avdd 0 iout sense vint phi1 phi2 smp rst pd 0 0 0 trim3 ib_isrc ib_int dapcdc_core
Voffset iout sense 0
Csense sense 0 16p
Vtrim3 trim3 0 {vdd}
Vrst rst 0 {vdd}
Vsmp smp 0 {vdd}
Vphi1 phi1 0 0
Vphi2 phi2 0 0

.csparam supply={vdd}

.control
op
let vx = v(sense)
echo "vx_v = $&vx"

* sink in phi1, then source in phi2, each at V_X - 50 mV, V_X and V_X + 50 mV
alter vphi1 dc=$&supply
dc voffset -0.05 0.05 0.05
let sink = -i(voffset)
alter vphi1 dc=0
alter vphi2 dc=$&supply
dc voffset -0.05 0.05 0.05
let source = i(voffset)

let sink_ua = 1e6 * dc1.sink[1]
let source_ua = 1e6 * source[1]
let sink_minus_pct = 100 * (dc1.sink[0] / dc1.sink[1] - 1)
let sink_plus_pct = 100 * (dc1.sink[2] / dc1.sink[1] - 1)
let source_minus_pct = 100 * (source[0] / source[1] - 1)
let source_plus_pct = 100 * (source[2] / source[1] - 1)
let margin_pct = max(max(abs(sink_minus_pct), abs(sink_plus_pct)), max(abs(source_minus_pct), abs(source_plus_pct)))
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "sink_minus_pct = $&sink_minus_pct"
echo "sink_plus_pct = $&sink_plus_pct"
echo "source_minus_pct = $&source_minus_pct"
echo "source_plus_pct = $&source_plus_pct"
echo "margin_pct = $&margin_pct"
.endc
.end
