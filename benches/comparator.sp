Legook comparator trip point on the real detector, 60 GHz carrier, SAR-style power search

.include $ROOT/spice/legook_coil.spice

Xdet rf_out det rep i_det vcc 0 legook_detector
Xdac code4 code3 code2 code1 code0 i_trim i_det vddl vcc 0 legook_dac
Xdut rep det thp thn clk out vcc vddl 0 legook_comparator

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* DAC AT FULL SCALE, i_trim into the bias block's mirror diode
Vcode code_src 0 {vddl}
Rcode4 code_src code4 1k
Rcode3 code_src code3 1k
Rcode2 code_src code2 1k
Rcode1 code_src code1 1k
Rcode0 code_src code0 1k
Xmtrim i_trim i_trim 0 0 sg13_hv_nmos w=80u l=2u ng=8 m=1

* THRESHOLD
* th_diff is rep - det at 3.0 dBm at tt, settled
.param th_diff = 0.1836
.param th_cm = 0.65
Vthp thp_src 0 {th_cm + th_diff / 2}
Vthn thn_src 0 {th_cm - th_diff / 2}
Rthp thp_src thp 1k
Rthn thn_src thn 1k

* CLOCK, rising edges at 5 ns + k * 10 ns
Vclk clk_src 0 pulse(0 {vddl} 4.975n 50p 50p 4.95n 10n)
Rclk clk_src clk 50

* SAR INPUT AND ITS WIRE
Xsar_n sar_in out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xsar_p sar_in out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Cwire out 0 10f

* OUTPUT POWER SEARCH
* level is the power into the 50 ohm load in dBm. The detector settles for 15 ns at 3 dBm.
* From the 15 ns edge on, out is read 4.85 ns after each rising edge, while the set-reset
* latch holds the decision, and level moves by a halving step from 0.5 dB: up while out is
* high, down while it is low. The detector output then has 5 ns to settle before the next
* edge, which leaves about a fifth of the last step. The search ends on a step of 0.06 dB,
* and the read at 59.85 ns places the trip within 0.031 dB.
Vrf rf_unit 0 dc 0 sin(0 1 60e9)
Brf rf_drive 0 v = v(rf_unit) * sqrt(0.4 * pow(10, v(level) / 10))
Rrf rf_drive rf_out 50
Rload rf_out 0 50
Vstart level_start 0 3.0
Rstart level_start level 1e12
Clevel level 0 1n
Vstrobe strobe 0 pulse(0 1 19.85n 10p 10p 80p 10n)
Vstep step 0 pwl(0 0.5 20.5n 0.5 20.6n 0.25 30.5n 0.25 30.6n 0.125 40.5n 0.125 40.6n 0.0625
+ 50.5n 0.0625 50.6n 0)
Blevel 0 level i = 1n * v(step) * v(strobe) / 90p * (v(out) > v(vddl) / 2 ? 1 : -1)

.options method=gear reltol=1e-4

.control
save v(level) v(out) v(vddl)
tran 1p 60n 0 1p

* SEARCH RESULT
* out read before the clock falls at 60 ns tells on which side of the last level the trip lies
meas tran vl find v(vddl) at=1n
meas tran last find v(level) at=55n
meas tran out_last find v(out) at=59.85n
let below = out_last gt vl / 2
let trip_dbm = last + 0.03125 * (2 * below - 1)
let trip_error_db = trip_dbm - 3

echo "trip_dbm = $&trip_dbm"
echo "trip_error_db = $&trip_error_db"
.endc
.end
