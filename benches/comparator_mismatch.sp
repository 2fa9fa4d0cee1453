Legook comparator offset at the middle of the threshold range, one mismatch sample

Xdut rep det thp thn clk out vcc vddl 0 legook_comparator

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* DETECTOR LEVELS
* rep is the idle detector level at tt, det one threshold below, each behind a copy of the
* detector's output filter
.param th_diff = 0.1836
Vrep rep_src 0 0.727
Vdet det_src 0 {0.727 - th_diff}
Xrrep rep_src rep 0 rppd w=0.5e-6 l=9.3e-6 m=1 b=0
Xcrep rep 0 cap_cmim w=18.3e-6 l=18.3e-6 m=1
Xrdet det_src det 0 rppd w=0.5e-6 l=9.3e-6 m=1 b=0
Xcdet det 0 cap_cmim w=18.3e-6 l=18.3e-6 m=1
* THRESHOLD
* thp - thn is th_diff less the search value and the probe, around the common mode th_cm
.param th_cm = 0.65
Bthp thp_src 0 v = th_cm + (th_diff - v(search) - v(probe)) / 2
Bthn thn_src 0 v = th_cm - (th_diff - v(search) - v(probe)) / 2
Rthp thp_src thp 1k
Rthn thn_src thn 1k

* CLOCK, rising edges at 5 ns + k * 10 ns
Vclk clk_src 0 pulse(0 {vddl} 4.975n 50p 50p 4.95n 10n)
Rclk clk_src clk 50

* SAR INPUT AND ITS WIRE
Xsar_n sar_in out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xsar_p sar_in out vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Cwire out 0 10f

* OFFSET SEARCH
* out is read 4.85 ns after each rising edge, while the set-reset latch holds the decision,
* and the search value moves by a halving step: up while out is high, down while it is low.
* The threshold then settles while clk is low. Six edges from 5 ns to 55 ns resolve 0.25 mV.
Vstart search_start 0 0
Rstart search_start search 1e12
Csearch search 0 1n
Vstrobe strobe 0 pulse(0 1 9.85n 10p 10p 80p 10n)
Vstep step 0 pwl(0 8m 10.5n 8m 10.6n 4m 20.5n 4m 20.6n 2m 30.5n 2m 30.6n 1m 40.5n 1m 40.6n 0.5m
+ 50.5n 0.5m 50.6n 0.25m 60.5n 0.25m 60.6n 0)
Bsearch 0 search i = 1n * v(step) * v(strobe) / 90p * (v(out) > v(vddl) / 2 ? 1 : -1)
Vprobe probe 0 0

.options method=gear reltol=1e-4

.control
save v(search) v(out) v(vddl)
tran 10p 60.5n 0 20p
meas tran found find v(search) at=60.2n
let offset_mv = found * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
