* dapcdc bench load: the macro with its sensor, reference capacitor and trim

.include spice/dapcdc_analog.sp

* supply
Vdd avdd 0 {vdd}

* sensor, 10 pF at each terminal (the deck adds the sensor's own capacitance)
Cpx1 drx 0 10p
Cpx2 sense 0 10p

* reference capacitor, 2 pF at each terminal
Cref drref sense 2p
Cpr1 drref 0 2p
Cpr2 sense 0 2p

* middle trim code
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 {vdd}

Xdut avdd 0 sense drx drref phi pd trim0 trim1 trim2 trim3 rst smp run selr selx dapcdc_analog
