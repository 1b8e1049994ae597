* dapcdc convert: whole converter with the sequencer, Cx = 1.0 pF, N = 4

.include benches/dut.sp
Cx drx sense 1p
.include benches/sequencer.sp

Vstart start_s 0 pwl(0 0 18u 0 18.001u {dvdd} 18.2u {dvdd} 18.201u 0)

* trapezoidal integration, as in the conversion decks: a quarter fewer Newton
* iterations than gear for M within 0.03 fF (bench-solver-cost.rst); the last
* .option of a name wins over the corner's
.option method=trap

* time step limit (the sequencer's d_cosim delay), and the one level at which
* the run stops and the measurement finds DONE
.csparam maxstep=20n
.csparam done_level={dvdd/2}

.control
save v(phi) v(run) v(start) v(done) i(vdd)
* the nodes of the datasheet's conversion plot
save v(sense) v(xdut.vint) v(drx) v(drref) v(rst) v(smp) v(selr) v(selx) v(pd) v(ready) v(err)
* The sequencer's outputs are not known at the operating point, which then
* leaves the held gates floating. The run starts from zero with PD high instead,
* and stops at DONE.
stop when v(done) > $&done_level
tran 5n 200u 0 $&maxstep uic
echo "done_level = $&done_level"
wrdata convert.dat v(phi) v(run) v(start) v(done) i(vdd)
wrdata waves.dat v(sense) v(xdut.vint) v(drx) v(drref) v(phi) v(run) v(rst) v(smp) v(selr) v(selx) v(pd) v(ready) v(done) v(err)
.endc
.end
