Legook comparator offset, decision time and lv stress over the threshold common-mode range

Xdut rep det thp thn clk out vcc vddl 0 legook_comparator

* Vzero gives the stress lists a ground node to read.
Vzero zero 0 0

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* DETECTOR LEVEL
* the idle detector gives the level of rep at this corner; rep and det are rebuilt from it
* behind a copy of the detector's output filter, det one threshold below rep
Xdet rf_out det_idle rep_idle i_det vcc 0 legook_detector
Xdac code4 code3 code2 code1 code0 i_trim i_det vddl vcc 0 legook_dac
Rrf rf_out 0 50
Vcode code_src 0 {vddl}
Rcode4 code_src code4 1k
Rcode3 code_src code3 1k
Rcode2 code_src code2 1k
Rcode1 code_src code1 1k
Rcode0 code_src code0 1k
Xmtrim i_trim i_trim 0 0 sg13_hv_nmos w=80u l=2u ng=8 m=1
.param th_diff = 0.1836
Brep rep_src 0 v = v(rep_idle)
Bdet det_src 0 v = v(rep_idle) - th_diff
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
* The threshold then settles while clk is low. Eight edges from 5 ns to 75 ns resolve
* 62.5 uV. The edges at 85 ns and 95 ns see the result 1 mV above and 1 mV below the trip.
Vstart search_start 0 0
Rstart search_start search 1e12
Csearch search 0 1n
Vstrobe strobe 0 pulse(0 1 9.85n 10p 10p 80p 10n)
Vstep step 0 pwl(0 8m 10.5n 8m 10.6n 4m 20.5n 4m 20.6n 2m 30.5n 2m 30.6n 1m 40.5n 1m 40.6n 0.5m
+ 50.5n 0.5m 50.6n 0.25m 60.5n 0.25m 60.6n 0.125m 70.5n 0.125m 70.6n 0.0625m 80.5n 0.0625m 80.6n 0)
Bsearch 0 search i = 1n * v(step) * v(strobe) / 90p * (v(out) > v(vddl) / 2 ? 1 : -1)
Vprobe probe 0 pwl(0 0 80.1n 0 80.2n 1m 90.1n 1m 90.2n -1m)

.options method=gear reltol=1e-4

.control
* LV DEVICES OF THE COMPARATOR, drain, gate, source and bulk of each
set drains = ( xdut.second_p xdut.second_n xdut.tail xdut.drain_p xdut.drain_n xdut.latch_p xdut.latch_n xdut.latch_p )
set drains = ( $drains xdut.latch_n xdut.latch_p xdut.latch_n xdut.drain_p xdut.drain_n xdut.set xdut.set xdut.clear )
set drains = ( $drains xdut.clear xdut.hold_b xdut.hold xdut.hold xdut.hold xdut.hold_b xdut.hold_b out )
set drains = ( $drains out xdut.fire_b xdut.fire_b xdut.fire xdut.fire xdut.rail xdut.bleed )
set gates = ( xdut.second_p xdut.second_n xdut.fire xdut.second_n xdut.second_p xdut.latch_n xdut.latch_p xdut.latch_n )
set gates = ( $gates xdut.latch_p xdut.fire xdut.fire xdut.fire xdut.fire xdut.latch_p xdut.latch_p xdut.latch_n )
set gates = ( $gates xdut.latch_n xdut.set xdut.clear xdut.hold_b xdut.hold_b xdut.hold xdut.hold xdut.hold_b )
set gates = ( $gates xdut.hold_b xdut.clk_in xdut.clk_in xdut.fire_b xdut.fire_b xdut.rail xdut.bleed )
set sources = ( xdut.second_n xdut.second_p zero xdut.tail xdut.tail xdut.drain_p xdut.drain_n xdut.rail )
set sources = ( $sources xdut.rail xdut.rail xdut.rail xdut.rail xdut.rail xdut.rail zero xdut.rail )
set sources = ( $sources zero zero zero xdut.rail zero xdut.rail zero xdut.rail )
set sources = ( $sources zero xdut.rail zero xdut.rail zero xdut.bleed zero )
set bulks = ( zero zero zero zero zero zero zero xdut.rail )
set bulks = ( $bulks xdut.rail xdut.rail xdut.rail xdut.rail xdut.rail xdut.rail zero xdut.rail )
set bulks = ( $bulks zero zero zero xdut.rail zero xdut.rail zero xdut.rail )
set bulks = ( $bulks zero xdut.rail zero xdut.rail zero zero zero )

* NODES OF THE STRESS LISTS AND THE SEARCH
save v(clk) v(out) v(search) v(vddl) v(xdut.bleed) v(xdut.clear) v(xdut.clk_in) v(xdut.drain_n) v(xdut.drain_p) v(xdut.fire)
save v(xdut.fire_b) v(xdut.hold) v(xdut.hold_b) v(xdut.latch_n) v(xdut.latch_p) v(xdut.rail) v(xdut.second_n) v(xdut.second_p) v(xdut.set) v(xdut.tail)
save v(zero)

set lv_max = 0
set probes = 0

* LOW END, thn at 0.1 V
alterparam th_cm = 0.19
reset
tran 10p 100n 0 20p
meas tran vl find v(vddl) at=1n
let half = vl / 2
let split = abs(v(xdut.latch_p) - v(xdut.latch_n))
let lv_max_v = $lv_max
let probe_errors = $probes
meas tran found find v(search) at=80n
let offset_low_mv = found * 1000
meas tran edge_above when v(clk)=$&half rise=1 from=84n
meas tran split_above when split=$&half rise=1 from=85n
meas tran edge_below when v(clk)=$&half rise=1 from=94n
meas tran split_below when split=$&half rise=1 from=95n
let above_ns = (split_above - edge_above) * 1e9
let below_ns = (split_below - edge_below) * 1e9
let decision_low_ns = above_ns + (below_ns - above_ns) * (below_ns gt above_ns)
meas tran out_above find v(out) at=94.8n
meas tran out_below find v(out) at=99.8n
let probe_errors = probe_errors + (out_above gt half) + (out_below lt half)
let device = 1
repeat 31
  let d = v($drains[$&device])
  let g = v($gates[$&device])
  let s = v($sources[$&device])
  let b = v($bulks[$&device])
  let peak = vecmax(abs(d - g))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(d - s))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(d - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(g - s))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(g - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(s - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let device = device + 1
end
set offset_low_mv = "$&offset_low_mv"
set decision_low_ns = "$&decision_low_ns"
set lv_max = "$&lv_max_v"
set probes = "$&probe_errors"

* MIDDLE, thp and thn near rep and det
alterparam th_cm = 0.65
reset
tran 10p 100n 0 20p
meas tran vl find v(vddl) at=1n
let half = vl / 2
let split = abs(v(xdut.latch_p) - v(xdut.latch_n))
let lv_max_v = $lv_max
let probe_errors = $probes
meas tran found find v(search) at=80n
let offset_mv = found * 1000
meas tran edge_above when v(clk)=$&half rise=1 from=84n
meas tran split_above when split=$&half rise=1 from=85n
meas tran edge_below when v(clk)=$&half rise=1 from=94n
meas tran split_below when split=$&half rise=1 from=95n
let above_ns = (split_above - edge_above) * 1e9
let below_ns = (split_below - edge_below) * 1e9
let decision_ns = above_ns + (below_ns - above_ns) * (below_ns gt above_ns)
meas tran out_above find v(out) at=94.8n
meas tran out_below find v(out) at=99.8n
let probe_errors = probe_errors + (out_above gt half) + (out_below lt half)
let device = 1
repeat 31
  let d = v($drains[$&device])
  let g = v($gates[$&device])
  let s = v($sources[$&device])
  let b = v($bulks[$&device])
  let peak = vecmax(abs(d - g))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(d - s))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(d - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(g - s))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(g - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(s - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let device = device + 1
end
set offset_mv = "$&offset_mv"
set decision_ns = "$&decision_ns"
set lv_max = "$&lv_max_v"
set probes = "$&probe_errors"

* HIGH END, thp at 1.0 V
alterparam th_cm = 0.91
reset
tran 10p 100n 0 20p
meas tran vl find v(vddl) at=1n
let half = vl / 2
let split = abs(v(xdut.latch_p) - v(xdut.latch_n))
let lv_max_v = $lv_max
let probe_errors = $probes
meas tran found find v(search) at=80n
let offset_high_mv = found * 1000
meas tran edge_above when v(clk)=$&half rise=1 from=84n
meas tran split_above when split=$&half rise=1 from=85n
meas tran edge_below when v(clk)=$&half rise=1 from=94n
meas tran split_below when split=$&half rise=1 from=95n
let above_ns = (split_above - edge_above) * 1e9
let below_ns = (split_below - edge_below) * 1e9
let decision_high_ns = above_ns + (below_ns - above_ns) * (below_ns gt above_ns)
meas tran out_above find v(out) at=94.8n
meas tran out_below find v(out) at=99.8n
let probe_errors = probe_errors + (out_above gt half) + (out_below lt half)
let device = 1
repeat 31
  let d = v($drains[$&device])
  let g = v($gates[$&device])
  let s = v($sources[$&device])
  let b = v($bulks[$&device])
  let peak = vecmax(abs(d - g))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(d - s))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(d - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(g - s))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(g - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let peak = vecmax(abs(s - b))
  let lv_max_v = lv_max_v + (peak - lv_max_v) * (peak gt lv_max_v)
  let device = device + 1
end
set offset_high_mv = "$&offset_high_mv"
set decision_high_ns = "$&decision_high_ns"
set lv_max = "$&lv_max_v"
set probes = "$&probe_errors"

echo "offset_low_mv = $offset_low_mv"
echo "offset_mv = $offset_mv"
echo "offset_high_mv = $offset_high_mv"
echo "decision_low_ns = $decision_low_ns"
echo "decision_ns = $decision_ns"
echo "decision_high_ns = $decision_high_ns"
echo "probe_errors = $probes"
echo "lv_max_v = $lv_max"
.endc
.end
