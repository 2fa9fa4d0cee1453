* Legook transmitter, S-parameters with the data held high at full-scale code and at code 0, and low
.include $ROOT/benches/tx_bench.inc

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* PORTS
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* DATA AND CODE, held; full scale and data high to begin with
.param data_on = 1 code_on = 1
Vdata data_src 0 {vddl * data_on}
Rdata data_src data_in 50
Vcode4 code4_src 0 {vddl * code_on}
Vcode3 code3_src 0 {vddl * code_on}
Vcode2 code2_src 0 {vddl * code_on}
Vcode1 code1_src 0 {vddl * code_on}
Vcode0 code0_src 0 {vddl * code_on}

.include $ROOT/benches/tx_options.inc
.control
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p on.s2p
* The match is worst at the lowest code, where the calibration may leave it.
* Each state starts from a fresh operating point: after a code change by
* alter, Newton at ss_hot slid into the DAC's state with no current.
alterparam code_on = 0
reset
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p on_code0.s2p
alterparam data_on = 0
reset
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p off.s2p
.endc
.end
