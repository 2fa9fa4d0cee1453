* Legook power cells, DC current of each CE device under mismatch
.include $ROOT/benches/tx_bench.inc

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* NO CARRIER, 50 ohm at both RF ports
Rrf rf_in 0 50
Rload rf_out 0 50

* DATA HIGH, FULL-SCALE CODE
Vdata data_src 0 {vddl}
Rdata data_src data_in 50
Vcode4 code4_src 0 {vddl}
Vcode3 code3_src 0 {vddl}
Vcode2 code2_src 0 {vddl}
Vcode1 code1_src 0 {vddl}
Vcode0 code0_src 0 {vddl}

.include $ROOT/benches/tx_options.inc
.control
* probes by the drawn core's flat device names
save @q.xdut.xcore.xcell1_xq1.qnpn13g2[ic] @q.xdut.xcore.xcell2_xq1.qnpn13g2[ic]
save @q.xdut.xcore.xcell3_xq1.qnpn13g2[ic] @q.xdut.xcore.xcell4_xq1.qnpn13g2[ic]
op
let i1 = @q.xdut.xcore.xcell1_xq1.qnpn13g2[ic]
let i2 = @q.xdut.xcore.xcell2_xq1.qnpn13g2[ic]
let i3 = @q.xdut.xcore.xcell3_xq1.qnpn13g2[ic]
let i4 = @q.xdut.xcore.xcell4_xq1.qnpn13g2[ic]
let high = max(max(i1, i2), max(i3, i4))
let low = min(min(i1, i2), min(i3, i4))
let mean = (i1 + i2 + i3 + i4) / 4
let balance_pct = 100 * (high - low) / mean
let ice_total_ma = 4000 * mean
print balance_pct ice_total_ma
.endc
.end
