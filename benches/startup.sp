* dapcdc startup: reference after a supply ramp and after power-down release

* supply ramp, PD low
Vramp avdd_ramp 0 PWL(0 0 10u {vdd})
Vpd_ramp pd_ramp 0 0
Xbias_ramp avdd_ramp 0 pd_ramp isrc_ramp int_ramp cmp_ramp phase_ramp dapcdc_bias

* consumers, ramp
Vmeas_ramp avdd_ramp top_ramp 0
XMload_isrc_ramp isrc_ramp isrc_ramp top_ramp avdd_ramp sg13_lv_pmos w=4u l=2u
XMload_int_ramp int_ramp int_ramp avdd_ramp avdd_ramp sg13_lv_pmos w=2u l=2u
XMload_cmp_ramp cmp_ramp cmp_ramp avdd_ramp avdd_ramp sg13_lv_pmos w=1u l=2u
XMload_phase_ramp phase_ramp phase_ramp avdd_ramp avdd_ramp sg13_lv_pmos w=1u l=2u

* full supply, PD released at 20 us
Vwake avdd_wake 0 {vdd}
Vpd_drive pd_drive 0 PWL(0 {vdd} 20u {vdd} 20.001u 0)
Rpd_wake pd_drive pd_wake 1k
Xbias_wake avdd_wake 0 pd_wake isrc_wake int_wake cmp_wake phase_wake dapcdc_bias

* consumers, wake
Vmeas_wake avdd_wake top_wake 0
XMload_isrc_wake isrc_wake isrc_wake top_wake avdd_wake sg13_lv_pmos w=4u l=2u
XMload_int_wake int_wake int_wake avdd_wake avdd_wake sg13_lv_pmos w=2u l=2u
XMload_cmp_wake cmp_wake cmp_wake avdd_wake avdd_wake sg13_lv_pmos w=1u l=2u
XMload_phase_wake phase_wake phase_wake avdd_wake avdd_wake sg13_lv_pmos w=1u l=2u

* core's integrator in reset from either rail, with its own reference; the
* current sources sit on SENSE, sampling and steered to their dump nodes
Vint int_supply 0 {vdd}
Vrst_int rst_int 0 {vdd}
Vpd_int pd_int 0 0
Xbias_lo int_supply 0 pd_int isrc_lo ib_lo cmp_lo phase_lo dapcdc_bias
Xcore_lo int_supply 0 sense_lo sense_lo vint_lo 0 0 rst_int rst_int pd_int 0 0 0 rst_int
+ isrc_lo ib_lo dapcdc_core
Cin_lo sense_lo 0 16p
Xbias_hi int_supply 0 pd_int isrc_hi ib_hi cmp_hi phase_hi dapcdc_bias
Xcore_hi int_supply 0 sense_hi sense_hi vint_hi 0 0 rst_int rst_int pd_int 0 0 0 rst_int
+ isrc_hi ib_hi dapcdc_core
Cin_hi sense_hi 0 16p
.ic v(sense_lo)=0 v(vint_lo)=0 v(sense_hi)={vdd} v(vint_hi)={vdd}

.control
save i(Vmeas_ramp) i(Vmeas_wake) v(sense_lo) v(sense_hi)
tran 10n 60u 0 1u

* final values at 60 us
meas tran ifinal_ramp find i(Vmeas_ramp) at=60u
meas tran ifinal_wake find i(Vmeas_wake) at=60u

* The sentinels stay negative when a measure fails, because a failed meas keeps the old value.
let tset_ramp = -1
let tset_wake = -1
let err_ramp = abs(i(Vmeas_ramp)/ifinal_ramp - 1)
let err_wake = abs(i(Vmeas_wake)/ifinal_wake - 1)
meas tran tset_ramp when err_ramp=0.01 cross=last
meas tran tset_wake when err_wake=0.01 cross=last

* settling from the ramp end (10 us) and from the PD fall (20 us)
if tset_ramp > 0
  let ref_settle_us = (tset_ramp - 10u)*1e6
  if ref_settle_us < 0
    let ref_settle_us = 0
  end
  print ref_settle_us
else
  echo "error: reference settling after the supply ramp not found"
end
if tset_wake > 20u
  let pd_settle_us = (tset_wake - 20u)*1e6
  print pd_settle_us
else
  echo "error: reference settling after power-down release not found"
end

* integrator: last time each SENSE is 1 mV from its final value
meas tran vx_lo find v(sense_lo) at=60u
meas tran vx_hi find v(sense_hi) at=60u
let tint_lo = -1
let tint_hi = -1
let dev_lo = abs(v(sense_lo) - vx_lo)
let dev_hi = abs(v(sense_hi) - vx_hi)
meas tran tint_lo when dev_lo=1m cross=last
meas tran tint_hi when dev_hi=1m cross=last
if tint_lo > 0 and tint_hi > 0
  let int_settle_us = tint_lo * 1e6
  if tint_hi > tint_lo
    let int_settle_us = tint_hi * 1e6
  end
  print int_settle_us
else
  echo "error: integrator start-up not found"
end
.endc


.end
