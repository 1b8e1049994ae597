* dapcdc pd: analog supply current in power-down

.include benches/dut.sp
Cx drx sense 1p

* awake and sampling, as the sequencer leaves the macro when PD rises,
* then power-down from 20 us, read 20 us later
Vpd pd_s 0 pwl(0 0 20u 0 20.001u {vdd})
Vrst rst 0 {vdd}
Vsmp smp 0 {vdd}
Vrun run 0 0
Vselr selr 0 0
Vselx selx 0 0
Rpd pd_s pd 1k

.control
save i(vdd)
tran 10n 42u 0 1u
meas tran idd avg i(vdd) from=40u to=42u
let iavdd_ua = -idd * 1e6
print iavdd_ua
.endc
.end
