* dapcdc comparator: trip point after auto-zero and its drift over the longest phase

Vdd avdd 0 {vdd}
Vcmp avdd avdd_cmp 0

* reference, with a diode load on the output that is not used here
Xbias avdd 0 pd ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_phase ib_phase ib_phase avdd avdd sg13_lv_pmos w=1u l=2u

* core's integrator held in reset, its output is V_X; the current sources
* sample and sit on SENSE steered to their dump nodes
Xcore avdd 0 sense sense vx 0 0 avdd avdd pd 0 0 0 avdd ib_isrc ib_int dapcdc_core
Csense sense 0 16p

* comparator, loaded by the phase latch's input gate
Xcmp avdd_cmp 0 vint rst cmp ib_cmp dapcdc_comparator
Xload latch_d cmp avdd avdd 0 sg13g2_nand2_1
Cw_cmp cmp 0 3f

* VINT pattern on top of V_X
* A wake reset to 12 us, one loop period at the loop's slope I/C_int of
* 50 mV/us, a 3 us reset, slow ramps through the trip point at 2 mV/us, then
* eight loop periods in 1.5 ms, as long as a reference phase at N = 256. Each
* period is a drive step of 0.16 V and a ramp back to 50 mV past the trip
* point, so VINT spends as long at each level as in the loop. These ramps run
* at 2.8 mV/us to save decisions.
.param a=0.16 o=0.05 th0={(a+2*o)/5e4} th=93.75u
.param t0=12u t1={t0+2n+2*th0} t2={t1+3.5u} tr={t2+62u}
Vpattern vint_s vx pwl(0 0 {t0} 0 {t0+1n} {-a-o} {t0+1n+th0} {o} {t0+2n+th0} {a+o} {t1} {-o}
+ {t1+1n} 0 {t2} 0 {t2+1n} -0.03 {t2+30u} 0.03 {t2+60u} -0.03 {t2+60u+1n} 0
+ {tr} 0 {tr+1n} {-a-o} {tr+1n+th} {o} {tr+2n+th} {a+o} {tr+2n+2*th} {-o} {tr+3n+2*th} {-a-o})
+ r={tr+1n}
Rvint vint_s vint 1k

* controls through 1 kOhm and a kit buffer, 1 ns edges
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vrst rst_s 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0 {t1} 0 {t1+1n} {vdd} {t1+3u} {vdd} {t1+3u+1n} 0)
Rpd pd_s pd_r 1k
Rrst rst_s rst_r 1k
Xbpd pd pd_r avdd 0 sg13g2_buf_1
Xbrst rst rst_r avdd 0 sg13g2_buf_1

.csparam t0={t0}
.csparam t1={t1}
.csparam t2={t2}
.csparam tr={tr}
.csparam o={o}
.csparam th={th}
.csparam t_stop={tr+18.3*th}

.control
save v(vint) v(cmp) i(vcmp)
tran 10n $&t_stop 0 2u uic

let half = vecmax(v(cmp)) / 2
let t_first = t0 + 0.1u
let t_vx = t1 + 2.9u
let t_probe = t2 + 0.1u
let t_turn = t2 + 30u
let t_probe_end = t2 + 60u
let t_loop = tr + 0.1u

* A failed meas keeps its old value, so every time starts at -1 and is checked.
let t_up = -1
let t_down = -1
let t_up_first = -1
let t_down_first = -1
let t_up_last = -1
let t_down_last = -1
let t_cross_up = -1
let t_cross_down = -1
let t_cmp_up = -1
let t_cmp_down = -1
meas tran vx find v(vint) at=$&t_vx

* static trip point, rising and falling, right after the reset
meas tran t_up when v(cmp)=$&half rise=1 from=$&t_probe to=$&t_turn
meas tran t_down when v(cmp)=$&half fall=1 from=$&t_turn to=$&t_probe_end

* loop crossings, first and last period
meas tran t_up_first when v(cmp)=$&half rise=1 from=$&t_loop
meas tran t_down_first when v(cmp)=$&half fall=1 from=$&t_loop
meas tran t_up_last when v(cmp)=$&half rise=last
meas tran t_down_last when v(cmp)=$&half fall=last

let found = t_up gt 0 and t_down gt 0 and t_up_first gt t_loop and t_down_first gt t_loop
let found = found and t_up_last gt t_up_first + 15 * th and t_down_last gt t_down_first + 15 * th
if found
  meas tran v_up find v(vint) at=$&t_up
  meas tran v_down find v(vint) at=$&t_down
  meas tran v_up_first find v(vint) at=$&t_up_first
  meas tran v_down_first find v(vint) at=$&t_down_first
  meas tran v_up_last find v(vint) at=$&t_up_last
  meas tran v_down_last find v(vint) at=$&t_down_last
  let trip = (v_up + v_down) / 2
  let trip_offset_mv = 1000 * (trip - vx)
  let trip_drift_mv = 500 * (v_up_last + v_down_last - v_up_first - v_down_first)

  * A crossing more than o from V_X was made by a drive step, not a ramp.
  let inside = abs(v_up_last - vx) lt o and abs(v_down_last - vx) lt o
  let inside = inside and abs(v_up_first - vx) lt o and abs(v_down_first - vx) lt o

  * delay from the static trip point to CMP, in the loop period after wake
  meas tran t_cross_up when v(vint)=$&trip rise=1 from=$&t_first
  meas tran t_cross_down when v(vint)=$&trip fall=1 from=$&t_first
  meas tran t_cmp_up when v(cmp)=$&half rise=1 from=$&t_first
  meas tran t_cmp_down when v(cmp)=$&half fall=1 from=$&t_first
  let delay_up_ns = 1e9 * (t_cmp_up - t_cross_up)
  let delay_down_ns = 1e9 * (t_cmp_down - t_cross_down)

  * comparator supply over the loop periods, IB_CMP included
  meas tran icmp avg i(vcmp) from=$&tr to=$&t_stop
  let icmp_ua = 1e6 * icmp

  let vx_v = vx
  echo "vx_v = $&vx_v"
  echo "trip_offset_mv = $&trip_offset_mv"
  if inside
    echo "trip_drift_mv = $&trip_drift_mv"
  else
    echo "comparator: the trip point left the ramps, drift over 50 mV"
  end
  if t_cross_up > 0 and t_cross_down > 0 and t_cmp_up > t_cross_up and t_cmp_down > t_cross_down
    echo "delay_up_ns = $&delay_up_ns"
    echo "delay_down_ns = $&delay_down_ns"
  end
  echo "icmp_ua = $&icmp_ua"
else
  echo "comparator: a trip point crossing was not found"
end
.endc
.end
