* Legook transmitter, carrier output against the trim code
.include $ROOT/benches/tx_bench.inc

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* CARRIER, -3 dBm available from 50 ohm
Vrf rf_src 0 dc 0 sin(0 0.4467 60e9)
Rrf rf_src rf_in 50
Rload rf_out 0 50

* DATA HIGH
Vdata data_src 0 {vddl}
Rdata data_src data_in 50

* CODE, one bit a parameter
.param bit4=1 bit3=1 bit2=1 bit1=1 bit0=1
Vcode4 code4_src 0 {vddl * bit4}
Vcode3 code3_src 0 {vddl * bit3}
Vcode2 code2_src 0 {vddl * bit2}
Vcode1 code1_src 0 {vddl * bit1}
Vcode0 code0_src 0 {vddl * bit0}

.include $ROOT/benches/tx_options.inc
.control
set filetype=binary

* Each code starts from its own operating point, because the DAC takes some
* 30 ns to settle after a code step. The carrier then moves the cells' current
* loop, which settles within 6.5 ns at full scale but takes some 20 ns at the
* lower codes, where its gain is lower. A reset clears the saves, so each run
* names them. The driver is probed by the drawn core's flat name, because ngspice
* saves a device that does not exist as zeros.

* code 31
alterparam bit4 = 1
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
save v(rf_out) @q.xdut.xbias.xqfcb1.qnpn13g2[ie] @q.xdut.xbias.xqfcb2.qnpn13g2[ie]
save @q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]
tran 0.4p 6.5n 0 0.4p
write trim_31.raw

* code 16
alterparam bit4 = 1
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
save v(rf_out) @q.xdut.xbias.xqfcb1.qnpn13g2[ie] @q.xdut.xbias.xqfcb2.qnpn13g2[ie]
save @q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]
tran 0.4p 24n 0 0.4p
write trim_16.raw

* code 8
alterparam bit4 = 0
alterparam bit3 = 1
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
save v(rf_out) @q.xdut.xbias.xqfcb1.qnpn13g2[ie] @q.xdut.xbias.xqfcb2.qnpn13g2[ie]
save @q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]
tran 0.4p 24n 0 0.4p
write trim_8.raw

* code 4
alterparam bit4 = 0
alterparam bit3 = 0
alterparam bit2 = 1
alterparam bit1 = 0
alterparam bit0 = 0
reset
save v(rf_out) @q.xdut.xbias.xqfcb1.qnpn13g2[ie] @q.xdut.xbias.xqfcb2.qnpn13g2[ie]
save @q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]
tran 0.4p 24n 0 0.4p
write trim_4.raw

* code 0
alterparam bit4 = 0
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
save v(rf_out) @q.xdut.xbias.xqfcb1.qnpn13g2[ie] @q.xdut.xbias.xqfcb2.qnpn13g2[ie]
save @q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]
tran 0.4p 24n 0 0.4p
write trim_0.raw
.endc
.end
