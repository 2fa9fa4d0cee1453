* Legook transmitter with the carrier on and data high, run at each code of $codes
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
* 50 ns to settle after a code step. The carrier's start then moves the cells'
* current loop and heats the HBTs, whose thermal time constant is about 5 ns, so
* every code runs 24 ns and is read at its end. A reset clears the saves, so
* each run names them. The driver is probed by the drawn core's flat name,
* because ngspice saves a device that does not exist as zeros.
foreach code $codes
  let b4 = floor($code / 16)
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b0 = $code - 2 * floor($code / 2)
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  save v(rf_out) @q.xdut.xbias.xqfcb1.qnpn13g2[ie] @q.xdut.xbias.xqfcb2.qnpn13g2[ie]
  save @q.xdut.xcore.xdriver_xq1.qnpn13g2[ib]
  tran 0.4p 24n 0 0.4p
  write trim_{$code}.raw
end
.endc
