* dapcdc convert: whole converter with the sequencer, Cx = 1.0 pF, N = 4

.include benches/dut.sp
.include benches/sequencer.sp

Vstart start_s 0 pwl(0 0 18u 0 18.001u {dvdd} 18.2u {dvdd} 18.201u 0)

.control
save v(phi) v(run) v(start) v(done) i(vdd)
* The sequencer's outputs are not known at the operating point, which then
* leaves the held gates floating. The run starts from zero with PD high instead.
tran 5n 110u uic
wrdata convert.dat v(phi) v(run) v(start) v(done) i(vdd)
.endc
.end
