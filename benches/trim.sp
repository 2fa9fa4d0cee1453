* Legook transmitter, carrier at the lowest trim code
.include $ROOT/benches/tx_bench.inc

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* CARRIER, -3 dBm available from 50 ohm
Vrf rf_src 0 dc 0 sin(0 0.4467 60e9)
Rrf rf_src rf_in 50
Rload rf_out 0 50

* DATA HIGH, CODE 0
Vdata data_src 0 {vddl}
Rdata data_src data_in 50
Vcode code_src 0 0

.include $ROOT/benches/tx_options.inc
.control
set filetype=binary
save v(rf_out)
tran 0.4p 2n 0 0.4p
write trim.raw
.endc
.end
