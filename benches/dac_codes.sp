Legook DAC output at every code

* SUPPLIES
Vvcc vcc_src 0 PWL(0 0 10n 0 110n {vdd})
Rvcc vcc_src vcc 0.5
Vvddl vddl_src 0 {vddl}
Rvddl vddl_src vddl 0.5

* CODE COUNTER
* Code 0 holds through the start-up until 1.5 us, then the code counts up every 200 ns.
* The count stops after code 31, at 7.7 us, and drops to code 0.
Vbit0 bit0c 0 PULSE(0 {vddl} 1.5u 1n 1n 199n 400n 16)
Vbit1 bit1c 0 PULSE(0 {vddl} 1.7u 1n 1n 399n 800n 8)
Vbit2 bit2c 0 PULSE(0 {vddl} 2.1u 1n 1n 799n 1.6u 4)
Vbit3 bit3c 0 PULSE(0 {vddl} 2.9u 1n 1n 1.599u 3.2u 2)
Vbit4 bit4c 0 PULSE(0 {vddl} 4.5u 1n 1n 3.199u 6.4u 1)

* CODE STEPS
* From 7.7 us every 200 ns: 0, 31, 16, 8, 0, 15, 16
Vstep0 bit0 bit0c PWL(0 0 7.9u 0 7.901u {vddl} 8.1u {vddl} 8.101u 0 8.7u 0 8.701u {vddl} 8.9u {vddl} 8.901u 0)
Vstep1 bit1 bit1c PWL(0 0 7.9u 0 7.901u {vddl} 8.1u {vddl} 8.101u 0 8.7u 0 8.701u {vddl} 8.9u {vddl} 8.901u 0)
Vstep2 bit2 bit2c PWL(0 0 7.9u 0 7.901u {vddl} 8.1u {vddl} 8.101u 0 8.7u 0 8.701u {vddl} 8.9u {vddl} 8.901u 0)
Vstep3 bit3 bit3c PWL(0 0 7.9u 0 7.901u {vddl} 8.1u {vddl} 8.101u 0 8.3u 0 8.301u {vddl} 8.5u {vddl} 8.501u 0
+ 8.7u 0 8.701u {vddl} 8.9u {vddl} 8.901u 0)
Vstep4 bit4 bit4c PWL(0 0 7.9u 0 7.901u {vddl} 8.3u {vddl} 8.301u 0 8.9u 0 8.901u {vddl})
Rcode0 bit0 code0 1k
Rcode1 bit1 code1 1k
Rcode2 bit2 code2 1k
Rcode3 bit3 code3 1k
Rcode4 bit4 code4 1k

* DAC
Xdut code4 code3 code2 code1 code0 itrim_dut idet_dut vddl vcc 0 legook_dac
Vitrim itrim_dut itrim_load 0
Videt idet_load idet_dut 0

* LOADS
* The bias block's mirror diode takes i_trim. i_det feeds the detector itself.
Xmload itrim_load itrim_load 0 0 sg13_hv_nmos w=80u l=2u ng=8 m=1
Xdet rf_out det rep idet_load vcc 0 legook_detector
Rrf rf_out 0 50

* Vzero gives the control script a ground node to read.
Vzero zero 0 0

.options method=gear reltol=1e-4
.save i(vitrim) i(videt) code0 code1 code2 code3 code4
.save v(zero) v(xdut.nn) v(xdut.ncg) v(xdut.wr) v(xdut.soff) v(xdut.wo) v(xdut.sdet) v(xdut.wd)
.save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)
.save v(xdut.w0) v(xdut.w1) v(xdut.w2) v(xdut.w3) v(xdut.w4)
.tran 0.5n 9.1u 0 1n

.control
run
let itrim = i(vitrim)

* CODE LEVELS
* Each level is the mean of the last 50 ns of its code.
let level = vector(32)
let code = 0
repeat 32
  let finish = 1.5e-6 + code * 200e-9
  let window = (time ge finish - 50e-9) * (time le finish)
  let level[code] = mean(itrim * window) / mean(window)
  let code = code + 1
end
let itrim_code0_ua = level[0] * 1e6
let itrim_code31_ua = level[31] * 1e6
let offset_pct = 100 * level[0] / level[31]
let lsb = (level[31] - level[0]) / 31
let steps = (level[1,31] - level[0,30]) / lsb
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)

* STEP IN dB, i_det AT FULL SCALE
let step_db = 20 * log10(level[1,31] / level[0,30])
let step_db_min = vecmin(step_db)
let step_db_max = vecmax(step_db)
let window = (time ge 7.65e-6) * (time le 7.7e-6)
let idet_ua = mean(i(videt) * window) / mean(window) * 1e6

* SETTLING AFTER A CODE STEP
* Time from each step until i_trim stays within 1 % of the level it holds at the end of its 200 ns.
let settle = vector(7)
let step = 0
repeat 7
  let start = 7.7e-6 + step * 200e-9
  let window = (time gt start) * (time le start + 200e-9)
  let tail = (time ge start + 180e-9) * (time le start + 200e-9)
  let final = mean(itrim * tail) / mean(tail)
  let outside = window * (abs(itrim - final) gt 0.01 * abs(final))
  let settle[step] = (vecmax(time * outside) - start) * 1e9
  let step = step + 1
end
let settle_31to0_ns = settle[0]
let settle_0to31_ns = settle[1]
let settle_31to16_ns = settle[2]
let settle_16to8_ns = settle[3]
let settle_8to0_ns = settle[4]
let settle_0to15_ns = settle[5]
let settle_15to16_ns = settle[6]
let settle_max_ns = vecmax(settle)

* LV TERMINAL CHECK
* Each entry is one lv device group (drain, gate, source); every bulk is at ground.
set drains = ( xdut.nn xdut.wr xdut.soff xdut.wo xdut.sdet xdut.wd )
set gates = ( xdut.nn xdut.ncg xdut.nn xdut.ncg xdut.nn xdut.ncg )
set sources = ( xdut.wr zero xdut.wo zero xdut.wd zero )
set drains = ( $drains xdut.s0 xdut.w0 xdut.s1 xdut.w1 xdut.s2 xdut.w2 xdut.s3 xdut.w3 xdut.s4 xdut.w4 )
set gates = ( $gates xdut.nn code0 xdut.nn code1 xdut.nn code2 xdut.nn code3 xdut.nn code4 )
set sources = ( $sources xdut.w0 zero xdut.w1 zero xdut.w2 zero xdut.w3 zero xdut.w4 zero )
let peak = 0 * time
let device = 1
repeat 16
  let drain = v($drains[$&device])
  let gate = v($gates[$&device])
  let source = v($sources[$&device])
  let span = abs(drain)
  let peak = peak + (span - peak) * (span gt peak)
  let span = abs(gate)
  let peak = peak + (span - peak) * (span gt peak)
  let span = abs(source)
  let peak = peak + (span - peak) * (span gt peak)
  let span = abs(drain - gate)
  let peak = peak + (span - peak) * (span gt peak)
  let span = abs(drain - source)
  let peak = peak + (span - peak) * (span gt peak)
  let span = abs(gate - source)
  let peak = peak + (span - peak) * (span gt peak)
  let device = device + 1
end
let lv_max_v = vecmax(peak * (time lt 1.5e-6))
let lv_max_sweep_v = vecmax(peak)

print itrim_code0_ua itrim_code31_ua offset_pct step_min_lsb step_max_lsb step_db_min step_db_max idet_ua
print settle_31to0_ns settle_0to31_ns settle_31to16_ns settle_16to8_ns settle_8to0_ns settle_0to15_ns settle_15to16_ns settle_max_ns
print lv_max_v lv_max_sweep_v
.endc
.end
