Legook DAC output at every code, operating points

Xdut code4 code3 code2 code1 code0 i_trim i_det vddl vcc 0 legook_dac
Xdet rf_out det rep i_det vcc 0 legook_detector

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* CODE, each bit through 1 kOhm
* Each bit follows vcode's level: exact at whole levels, and moving linearly
* between them, so that a DC sweep of vcode passes from code to code smoothly.
.func code_bit(n, w) {floor(n / w) - 2 * floor(n / (2 * w))}
.func code_level(s, w) {code_bit(floor(s), w) + (s - floor(s)) * (code_bit(floor(s) + 1, w) - code_bit(floor(s), w))}
Vcode code 0 0
Bbit4 bit4 0 v = {vddl} * code_level(v(code), 16)
Bbit3 bit3 0 v = {vddl} * code_level(v(code), 8)
Bbit2 bit2 0 v = {vddl} * code_level(v(code), 4)
Bbit1 bit1 0 v = {vddl} * code_level(v(code), 2)
Bbit0 bit0 0 v = {vddl} * code_level(v(code), 1)
Rcode4 bit4 code4 1k
Rcode3 bit3 code3 1k
Rcode2 bit2 code2 1k
Rcode1 bit1 code1 1k
Rcode0 bit0 code0 1k

* LOADS
* i_trim into the bias block's mirror diode, i_det into the detector
Vitrim i_trim itrim_load 0
Xmload itrim_load itrim_load 0 0 sg13_hv_nmos w=80u l=2u ng=8 m=1
Rrf rf_out 0 50

* The transmitter's Newton settings: with the plain ones, the step from code 0 to code 1
* failed at ss_cold and the transient fallback left the converter off for the codes after it.
.options reltol=1e-4 gmin=1e-11 itl1=400 itl2=400 itl6=100
.nodeset v(i_trim)=1.2

.control
save i(vitrim)

* CODE LEVELS
* One sweep, ten points a code, keeps the mismatch draw and starts each code
* from the last; every tenth point is a whole code.
dc vcode 0 31 0.1
let level = vector(32)
let code = 0
repeat 32
  let level[code] = i(vitrim)[10 * code]
  let code = code + 1
end

* FIGURES
let itrim_code0_ua = level[0] * 1e6
let itrim_code31_ua = level[31] * 1e6
let lsb = (level[31] - level[0]) / 31
let steps = (level[1,31] - level[0,30]) / lsb
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let falling_steps = length(steps) * mean(steps le 0)
let step_db = 20 * log10(level[1,31] / level[0,30])
let step_db_min = vecmin(step_db)
let step_db_max = vecmax(step_db)
print itrim_code0_ua itrim_code31_ua step_min_lsb step_max_lsb falling_steps step_db_min step_db_max
print level
.endc
.end
