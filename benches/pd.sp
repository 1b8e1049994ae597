* dapcdc pd: analog supply current in power-down

.include benches/dut.sp

* awake and sampling, as the sequencer leaves the macro when PD rises,
* then power-down from 20 us
Vpd pd_s 0 pwl(0 0 20u 0 20.001u {vdd})
Vrst rst 0 {vdd}
Vsmp smp 0 {vdd}
Vrun run 0 0
Vselr selr 0 0
Vselx selx 0 0
Rpd pd_s pd 1k

.control
save i(vdd)
tran 10n 220u
* held gates discharge through the unbiased replicas, so the current is
* taken over the last 20 us of 200 us in power-down
meas tran idd avg i(vdd) from=200u to=220u
let iavdd_ua = -idd * 1e6
print iavdd_ua
.endc
.end
