* Legook transmitter, data pattern at full-scale code
.include $ROOT/benches/tx_bench.inc

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* CARRIER, -3 dBm available from 50 ohm
Vrf rf_src 0 dc 0 sin(0 0.4467 60e9)
Rrf rf_src rf_in 50
Rload rf_out 0 50

* DATA, 8 ns ON preamble for the current loop to settle under drive, then the hardest
* cases of PRBS-7 at 4 Gb/s with 30 ps edges: the longest OFF run, a lone ON bit, the
* longest ON run, a lone OFF bit, alternating bits, and the longest OFF run again
* 000000 1 0 1111111 0 10101 000000 11001
Vdata data_src 0 pwl(0p {vddl} 8000p {vddl} 8030p 0 9500p 0 9530p {vddl} 9750p {vddl} 9780p 0
+ 10000p 0 10030p {vddl} 11750p {vddl} 11780p 0 12000p 0 12030p {vddl} 12250p {vddl} 12280p 0
+ 12500p 0 12530p {vddl} 12750p {vddl} 12780p 0 13000p 0 13030p {vddl} 13250p {vddl} 13280p 0
+ 14750p 0 14780p {vddl} 15250p {vddl} 15280p 0 15750p 0 15780p {vddl})
Rdata data_src data_in 50

* FULL-SCALE CODE
Vcode4 code4_src 0 {vddl}
Vcode3 code3_src 0 {vddl}
Vcode2 code2_src 0 {vddl}
Vcode1 code1_src 0 {vddl}
Vcode0 code0_src 0 {vddl}

.include $ROOT/benches/tx_options.inc
.end
