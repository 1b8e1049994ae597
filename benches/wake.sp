* dapcdc wake: PD release to READY, the reference starting from zero

.include benches/dut.sp
Cx drx sense 1p
.include benches/sequencer.sp

Vstart start_s 0 0

.control
save v(pd) v(ready) v(avdd) v(dvdd) v(xdut.xbias.degen) v(xdut.xcore.xisrc_sn)
+ v(xdut.xcore.xisrc_sp)
* from zero: PD is high at the start and falls at 1 us
tran 5n 60u 0 20n uic

* the reference current is the drop across its resistor, and each held
* current the drop across its degeneration; the core is drawn, so its nets go
* by their extracted names
let iref = v(avdd) - v(xdut.xbias.degen)
let isink = v(xdut.xcore.xisrc_sn)
let isource = v(avdd) - v(xdut.xcore.xisrc_sp)

let t_pd = -1
let t_ready = -1
let half = vecmax(v(avdd)) / 2
let dhalf = vecmax(v(dvdd)) / 2
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_ready when v(ready)=$&dhalf rise=1
if t_pd > 0 and t_ready > t_pd
  let wake_us = (t_ready - t_pd) * 1e6
  meas tran iref_ready find iref at=$&t_ready
  meas tran isink_ready find isink at=$&t_ready
  meas tran isource_ready find isource at=$&t_ready
  meas tran iref_final find iref at=59.9u
  meas tran isink_final find isink at=59.9u
  meas tran isource_final find isource at=59.9u
  let iref_settle_pct = 100 * abs(iref_ready / iref_final - 1)
  let sink_pct = 100 * abs(isink_ready / isink_final - 1)
  let source_pct = 100 * abs(isource_ready / isource_final - 1)
  let ihold_settle_pct = source_pct
  if sink_pct > source_pct
    let ihold_settle_pct = sink_pct
  end
  print wake_us iref_settle_pct ihold_settle_pct sink_pct source_pct
else
  echo "wake: PD release or READY not found"
end
.endc
.end
