Legook comparator trip point on the real detector, 60 GHz carrier, SAR-style power search

.include $ROOT/spice/legook_coil.spice

Xdet rf_out det rep i_det vcc 0 legook_detector
Xdac code4 code3 code2 code1 code0 i_trim i_det vddl vcc 0 legook_dac
Xdut rep det thp thn clk out vddl_cmp 0 legook_comparator

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vicmp vddl vddl_cmp 0

* DAC AT FULL SCALE, i_trim into its replica diodes
Vcode code_src 0 {vddl}
Rcode4 code_src code4 1k
Rcode3 code_src code3 1k
Rcode2 code_src code2 1k
Rcode1 code_src code1 1k
Rcode0 code_src code0 1k
Xq1 i_trim i_trim q2 0 npn13G2 Nx=1
Xq2 q2 q2 0 0 npn13G2 Nx=1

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
* level is the power into the 50 ohm load in dBm. Just before every second rising edge
* from 25 ns the bench reads out, as the SAR would, and moves the power by the next step:
* up while out is high, down while it is low. The decision in between is skipped because
* the detector needs a clock period to settle after a step.
Vrf rf_unit 0 dc 0 sin(0 1 60e9)
Brf rf_drive 0 v = v(rf_unit) * sqrt(0.4 * pow(10, v(level) / 10))
Rrf rf_drive rf_out 50
Rload rf_out 0 50
Vstart level_start 0 3.0
Rstart level_start level 1e12
Clevel level 0 1n
Vstrobe strobe 0 pulse(0 1 24.85n 10p 10p 80p 20n)
Vstep step 0 pwl(0 0.8 30n 0.8 30.01n 0.4 50n 0.4 50.01n 0.2 70n 0.2 70.01n 0.1 90n 0.1 90.01n 0)
Blevel 0 level i = 1n * v(step) * v(strobe) / 90p * (v(out) > v(vddl) / 2 ? 1 : -1)

.options method=gear reltol=1e-4

.control
set filetype=binary
* the stress figures read every device terminal, so every node is kept
save all
tran 1p 105n 0 1p
write comparator.raw

meas tran vl find v(vddl) at=1n

* SEARCH RESULT
* level3 and level4 are the last two powers tried; out read before the 105 ns edge
* tells on which side of level4 the trip lies, so the trip is put half a step away.
meas tran level3 find v(level) at=75n
meas tran level4 find v(level) at=95n
meas tran out_last find v(out) at=104.85n
let diff = v(rep) - v(det)
meas tran diff3 avg diff from=73n to=75n
meas tran diff4 avg diff from=93n to=95n
let threshold = v(thp_src) - v(thn_src)
meas tran th avg threshold from=1n to=2n
let below = out_last gt vl / 2
let trip_dbm = level4 + abs(level4 - level3) / 2 * (2 * below - 1)
let trip_error_db = trip_dbm - 3
let slope = (diff4 - diff3) / (level4 - level3)
let offset_mv = (diff4 + slope * (trip_dbm - level4) - th) * 1000

* DECISION TIME AT THE LAST EDGE
let half = vl / 2
let split = abs(v(xdut.latch_p) - v(xdut.latch_n))
meas tran t_edge when v(clk)=$&half rise=1 from=94n
meas tran t_split when split=$&half rise=1 from=95n
let decision_ns = (t_split - t_edge) * 1e9

* CHARGE SHARING INTO THE DETECTOR FILTERS
* rep and det dip when the top plates swap from thp and thn to them
meas tran rep_before avg v(rep) from=94n to=95n
meas tran rep_low min v(rep) from=95n to=97n
meas tran det_before avg v(det) from=94n to=95n
meas tran det_low min v(det) from=95n to=97n
let kick_rep_mv = (rep_before - rep_low) * 1000
let kick_det_mv = (det_before - det_low) * 1000
let kick_diff_mv = kick_rep_mv - kick_det_mv

* SUPPLY CURRENT
meas tran icmp avg i(vicmp) from=15n to=105n
let icmp_ua = abs(icmp) * 1e6

echo "trip_dbm = $&trip_dbm"
echo "trip_error_db = $&trip_error_db"
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
echo "icmp_ua = $&icmp_ua"
echo "kick_rep_mv = $&kick_rep_mv"
echo "kick_det_mv = $&kick_det_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
