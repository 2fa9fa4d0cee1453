Legook DAC output at every code, operating points

Xdut code4 code3 code2 code1 code0 i_trim i_det vddl vcc 0 legook_dac
Xdet rf_out det rep i_det vcc 0 legook_detector

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* CODE, each bit at 0 or vddl through 1 kOhm
Vbit4 bit4 0 {vddl}
Vbit3 bit3 0 {vddl}
Vbit2 bit2 0 {vddl}
Vbit1 bit1 0 {vddl}
Vbit0 bit0 0 {vddl}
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
save i(vitrim) v(vddl)

* CODE LEVELS
* The bits are set by alter, so the circuit keeps its mismatch draw from code to code.
* Every operating point opens a new plot, so the loop keeps its vectors in const
* and returns there after each one.
op
let high = v(vddl)
set high = $&high
setplot const
let level = vector(32)
let code = 0
repeat 32
  let bit = 0
  repeat 5
    let weight = 2 ^ bit
    let value = $high * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vbit$&bit dc = $&value
    let bit = bit + 1
  end
  op
  let const.level[const.code] = i(vitrim)
  setplot const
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
