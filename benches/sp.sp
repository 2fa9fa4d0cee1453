* Legook transmitter, S-parameters with the data held high and low
.include $ROOT/spice/legook_tx.spice

Xdut rf_in rf_out data_in code4 code3 code2 code1 code0 clk thp thn cmp_out vcc vddl 0 legook_tx

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* PORTS
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* DATA HELD, FULL-SCALE CODE
Vdata data_src 0 {vddl}
Rdata data_src data_in 50
Vcode code_src 0 {vddl}
Rcode4 code_src code4 1k
Rcode3 code_src code3 1k
Rcode2 code_src code2 1k
Rcode1 code_src code1 1k
Rcode0 code_src code0 1k

* COMPARATOR IDLE
Vclk clk_src 0 0
Rclk clk_src clk 50
Vth th_src 0 0.6
Rthp th_src thp 1k
Rthn th_src thn 1k

.include $ROOT/benches/tx_options.inc
.control
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p on.s2p
alter vdata dc = 0
sp lin 110 1e9 110e9
let Rbase = 50
wrs2p off.s2p
.endc
.end
