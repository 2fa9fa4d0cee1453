* Legook transmitter, S-parameters with the data held high at full-scale code and at code 0, and low
.include $ROOT/benches/tx_bench.inc

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* PORTS
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* DATA HELD, FULL-SCALE CODE
Vdata data_src 0 {vddl}
Rdata data_src data_in 50
Vcode4 code4_src 0 {vddl}
Vcode3 code3_src 0 {vddl}
Vcode2 code2_src 0 {vddl}
Vcode1 code1_src 0 {vddl}
Vcode0 code0_src 0 {vddl}

.include $ROOT/benches/tx_options.inc
.control
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p on.s2p
* the match is worst at the lowest code, where the calibration may leave it
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p on_code0.s2p
alter vdata dc = 0
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p off.s2p
.endc
.end
