* Legook transmitter, carrier at the lowest trim code
.include $ROOT/spice/legook_tx.spice

Xdut rf_in rf_out data_in code4 code3 code2 code1 code0 clk thp thn cmp_out vcc vddl 0 legook_tx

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
set filetype=binary
save v(rf_out)
tran 0.4p 2n 0 0.4p
write trim.raw
.endc
.end
