* Legook transmitter start-up after the RF supply ramp
.include $ROOT/benches/tx_bench.inc

* SUPPLIES, vddl first, then vcc from 0 V in 100 ns
Vvcc vcc_src 0 pwl(0 0 10n 0 110n {vdd})
Rvcc vcc_src vcc 0.5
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

.options method=gear reltol=1e-4 rshunt=1e8
.control
set filetype=binary
* the stress figures read every device terminal, so every node is kept
save all
tran 0.2n 1u 0 1n
write startup.raw

* current of the four cells, read as the drop across the current loop's sense
* resistor from vcc to vcc_pa, which holds it at 30 times i_trim
let ice = v(vcc) - v(xdut.vcc_pa)
let late = time ge 900e-9
let ice_final = mean(ice * late) / mean(late)
let outside = abs(ice - ice_final) gt 0.02 * abs(ice_final)
let settle_ns = (vecmax(time * outside) - 110e-9) * 1e9
if settle_ns lt 0
  let settle_ns = 0
end
let sense_mv = ice_final * 1e3
print settle_ns sense_mv
.endc
.end
