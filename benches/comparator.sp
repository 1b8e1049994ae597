* dapcdc comparator: reset residue after a part's end, and trip point drift over the longest phase

Vdd avdd 0 {vdd}
Vcmp avdd avdd_cmp 0

* reference, with a diode load on the output that is not used here
Xbias avdd 0 pd ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_phase ib_phase ib_phase avdd avdd sg13_lv_pmos w=1u l=2u

* integrator and current sources, which feed VINT as in a conversion
* The integrator has its own reset line. It follows the comparator's through
* the part's end and the run edge, and re-centres VINT in each drift period
* while the comparator's stays low.
Xcore avdd 0 sense sense vint phi1 phi2 smp rst_int pd 0 0 0 avdd ib_isrc ib_int dapcdc_core
Cw_vint vint 0 10f

* SENSE load: sensor and reference parasitics, and the selected capacitance
* (C_off and C_ref, 2.5 pF) on a drive buffer that follows phi1
Csense sense 0 14p
Cdrive drive sense 2.5p
Xdrive drive drive_r avdd 0 sg13g2_buf_8

* trapezoidal integration, as in the conversion decks; the last .option of a
* name wins over the corner's
.option method=trap

* comparator, loaded by the phase latch's input gate
Xcmp avdd_cmp 0 vint rst cmp ib_cmp dapcdc_comparator
Xload latch_d cmp avdd avdd 0 sg13g2_nand2_1
Cw_cmp cmp 0 3f

* Timing
* Run edge 1 at t0 after a 12 us wake. One period of 3 us half periods, then
* the part's N-th phi1 rise at te - 100 ns and its end at te: both phases and
* the drive fall, and 1 us later RST and SMP rise, as dapcdc_seq ends a part.
* Run edge 2 at t1, 3 us of reset later; the residue is read there, and the
* first crossing in the forced phi1 that follows, which lasts to tf.
.param loops=8
.param t0=12u th=3u nov=10n t1={t0+2*th+100n+4u} tf={t1+5u} td={tf+1u}
.param te={t0+2*th+100n}

* Drift periods of 187.5 us from td, eight of them as long as a reference
* phase at N = 256. Each re-centres VINT with a 3 us integrator reset, then
* steps it down to -120 mV and up in 80 mV steps to +120 mV, and back to
* -40 mV, with 28.8 us holds between steps (both sources on their dumps), so
* VINT sits on either side of the trip point as in the loop. The crossings of
* -40 to +40 mV, up and down, are the ones measured. A step is a phi pulse at
* the nominal slope of 50 mV/us.
.param p=187.5u h=28.8u s1=2.4u s2=1.6u
.param d1={4u} d2={d1+s1+h} d3={d2+s2+h} d4={d3+s2+h} d5={d4+s2+h} d6={d5+s2+h}

* controls through 1 kOhm and a kit buffer, 1 ns edges
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vrst rst_s 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0 {te+1u} 0 {te+1u+1n} {vdd}
+ {t1} {vdd} {t1+1n} 0)
Vsmp smp_s 0 pwl(0 {vdd} {t0-31n} {vdd} {t0-30n} 0 {te+1u} 0 {te+1u+1n} {vdd}
+ {t1-31n} {vdd} {t1-30n} 0)
Vrst_int rst_int_s 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0 {te+1u} 0 {te+1u+1n} {vdd}
+ {t1} {vdd} {t1+1n} 0 {td} 0 {td+1n} {vdd} {td+3u} {vdd} {td+3u+1n} 0 {td+p} 0) r={td}
Vphi1 phi1_s 0 pwl(0 0 {t0+nov} 0 {t0+nov+1n} {vdd} {t0+th} {vdd} {t0+th+1n} 0
+ {te-100n} 0 {te-100n+1n} {vdd} {te} {vdd} {te+1n} 0
+ {t1+nov} 0 {t1+nov+1n} {vdd} {tf} {vdd} {tf+1n} 0 {td} 0
+ {td+d2} 0 {td+d2+1n} {vdd} {td+d2+s2} {vdd} {td+d2+s2+1n} 0
+ {td+d3} 0 {td+d3+1n} {vdd} {td+d3+s2} {vdd} {td+d3+s2+1n} 0
+ {td+d4} 0 {td+d4+1n} {vdd} {td+d4+s2} {vdd} {td+d4+s2+1n} 0 {td+p} 0) r={td}
Vphi2 phi2_s 0 pwl(0 0 {t0+th+nov} 0 {t0+th+nov+1n} {vdd} {te-100n-nov} {vdd}
+ {te-100n-nov+1n} 0 {td} 0
+ {td+d1} 0 {td+d1+1n} {vdd} {td+d1+s1} {vdd} {td+d1+s1+1n} 0
+ {td+d5} 0 {td+d5+1n} {vdd} {td+d5+s2} {vdd} {td+d5+s2+1n} 0
+ {td+d6} 0 {td+d6+1n} {vdd} {td+d6+s2} {vdd} {td+d6+s2+1n} 0 {td+p} 0) r={td}
Vdrive drive_s 0 pwl(0 0 {t0+nov} 0 {t0+nov+1n} {vdd} {t0+th} {vdd} {t0+th+1n} 0
+ {te-100n} 0 {te-100n+1n} {vdd} {te} {vdd} {te+1n} 0
+ {t1+nov} 0 {t1+nov+1n} {vdd} {tf} {vdd} {tf+1n} 0)
Rpd pd_s pd_r 1k
Rrst rst_s rst_r 1k
Rsmp smp_s smp_r 1k
Rrst_int rst_int_s rst_int_r 1k
Rphi1 phi1_s phi1_r 1k
Rphi2 phi2_s phi2_r 1k
Rdrive drive_s drive_r 1k
Xbpd pd pd_r avdd 0 sg13g2_buf_1
Xbrst rst rst_r avdd 0 sg13g2_buf_1
Xbsmp smp smp_r avdd 0 sg13g2_buf_1
Xbrst_int rst_int rst_int_r avdd 0 sg13g2_buf_1
Xbphi1 phi1 phi1_r avdd 0 sg13g2_buf_2
Xbphi2 phi2 phi2_r avdd 0 sg13g2_buf_2

.csparam t1={t1}
.csparam td={td}
.csparam p={p}
.csparam d3={d3}
.csparam d6={d6}
.csparam s2={s2}
.csparam loops={loops}
.csparam tf={tf}
.csparam t_stop={loops > 0 ? td+loops*p : tf+0.2u}

.control
save v(vint) v(cmp) v(xcmp.cin) v(xcmp.o1) i(vcmp)
tran 10n $&t_stop 0 5u uic

let half = vecmax(v(cmp)) / 2

* residue of the auto-zero at run edge 2, and VINT's first crossing after it
let t_edge = t1 - 5n
meas tran vx find v(vint) at=$&t_edge
meas tran cin_edge find v(xcmp.cin) at=$&t_edge
meas tran o1_edge find v(xcmp.o1) at=$&t_edge
let cin_o1_mv = 1000 * (cin_edge - o1_edge)
let residue_mv = abs(cin_o1_mv)
let vx_v = vx
echo "vx_v = $&vx_v"
echo "cin_o1_mv = $&cin_o1_mv"
echo "residue_mv = $&residue_mv"
* The drive step first pushes VINT the wrong way for up to 150 ns, which the
* phase logic blanks, so the crossing is looked for from 300 ns on.
* A failed meas keeps its old value, so every time starts at -1 and is checked.
let t_first = -1
let t_blank = t1 + 300n
let t_first_end = tf
meas tran t_first when v(cmp)=$&half rise=1 from=$&t_blank to=$&t_first_end
if t_first gt t_blank
  meas tran v_first find v(vint) at=$&t_first
  let first_trip_mv = 1000 * (v_first - vx)
  echo "first_trip_mv = $&first_trip_mv"
else
  echo "comparator: no crossing after the run edge"
end

if loops gt 0
  * the -40 to +40 mV crossings of the first and the last drift period
  let t_up_first = -1
  let t_down_first = -1
  let t_up_last = -1
  let t_down_last = -1
  let from_up_first = td + d3
  let to_up_first = from_up_first + s2 + 1u
  let from_down_first = td + d6
  let to_down_first = from_down_first + s2 + 1u
  let from_up_last = from_up_first + (loops - 1) * p
  let to_up_last = to_up_first + (loops - 1) * p
  let from_down_last = from_down_first + (loops - 1) * p
  let to_down_last = to_down_first + (loops - 1) * p
  meas tran t_up_first when v(cmp)=$&half rise=1 from=$&from_up_first to=$&to_up_first
  meas tran t_down_first when v(cmp)=$&half fall=1 from=$&from_down_first to=$&to_down_first
  meas tran t_up_last when v(cmp)=$&half rise=1 from=$&from_up_last to=$&to_up_last
  meas tran t_down_last when v(cmp)=$&half fall=1 from=$&from_down_last to=$&to_down_last
  let found = t_up_first gt from_up_first and t_down_first gt from_down_first
  let found = found and t_up_last gt from_up_last and t_down_last gt from_down_last
  if found
    meas tran v_up_first find v(vint) at=$&t_up_first
    meas tran v_down_first find v(vint) at=$&t_down_first
    meas tran v_up_last find v(vint) at=$&t_up_last
    meas tran v_down_last find v(vint) at=$&t_down_last
    let trip_drift_mv = 500 * (v_up_last + v_down_last - v_up_first - v_down_first)
    let trip_offset_mv = 500 * (v_up_first + v_down_first) - 1000 * vx
    echo "trip_offset_mv = $&trip_offset_mv"
    echo "trip_drift_mv = $&trip_drift_mv"

    * comparator supply over the drift periods, IB_CMP included
    meas tran icmp avg i(vcmp) from=$&td to=$&t_stop
    let icmp_ua = 1e6 * icmp
    echo "icmp_ua = $&icmp_ua"
  else
    echo "comparator: a drift crossing was not found"
  end
end
.endc
.end
