* Legook transmitter with the carrier on and data high, for the output against the trim code
.include $ROOT/benches/tx_bench.inc

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* CARRIER, -3 dBm available from 50 ohm; the DAC's law runs without it
.param carrier = 0.4467
Vrf rf_src 0 dc 0 sin(0 {carrier} 60e9)
Rrf rf_src rf_in 50
Rload rf_out 0 50

* DATA HIGH
Vdata data_src 0 {vddl}
Rdata data_src data_in 50

* CODE
* Each bit follows the code node's level: exact at whole levels, and moving
* linearly between them, so that a code step in the DAC's law is a ramp on
* every bit at once. The carrier runs leave the code at 0, since their DAC
* currents come from ideal sources.
.func code_bit(n, w) {floor(n / w) - 2 * floor(n / (2 * w))}
.func code_level(s, w) {code_bit(floor(s), w) + (s - floor(s)) * (code_bit(floor(s) + 1, w) - code_bit(floor(s), w))}
Vcode code 0 0
Bcode4 code4_src 0 v = {vddl} * code_level(v(code), 16)
Bcode3 code3_src 0 v = {vddl} * code_level(v(code), 8)
Bcode2 code2_src 0 v = {vddl} * code_level(v(code), 4)
Bcode1 code1_src 0 v = {vddl} * code_level(v(code), 2)
Bcode0 code0_src 0 v = {vddl} * code_level(v(code), 1)

.include $ROOT/benches/tx_options.inc
* The carrier runs integrate by the trapezoidal rule at 0.4 ps, which agrees
* with gear at 0.2 ps within 0.001 dB at ss_hot, where gear at 0.4 ps reads
* full scale 0.18 dB low.
.options method=trap
.end
