legook_moddrv testbench: data buffer, level shift and sw_n driver into four cb switches

* SUPPLIES
* both start settled, and after the pattern vddl and then vcc are cycled to check terminal voltages
Vvcc vcc 0 pwl(0 {vdd} 20n {vdd} 21n 0 23n 0 24n {vdd})
Vvddl vddl 0 pwl(0 {vddl} 15n {vddl} 16n 0 18n 0 19n {vddl})

* DATA
* bits from 2 ns: 1111000011110000 0100101100110111, then high to 12 ns and low
Vdata data_src 0 pwl(0p 0 2000p 0 2030p {vddl} 3000p {vddl} 3030p 0 4000p 0 4030p {vddl}
+ 5000p {vddl} 5030p 0 6250p 0 6280p {vddl} 6500p {vddl} 6530p 0 7000p 0 7030p {vddl} 7250p {vddl}
+ 7280p 0 7500p 0 7530p {vddl} 8000p {vddl} 8030p 0 8500p 0 8530p {vddl} 9000p {vddl} 9030p 0
+ 9250p 0 9280p {vddl} 12000p {vddl} 12030p 0)
Rsrc data_src data 50

Xdut data sw_n vddl vcc 0 legook_moddrv

* CB BASE SWITCHES
* the last inverter of each power cell, from vcb into 300 fF
Vvcb vcb_src 0 1.35
Rvcb vcb_src vcb 1
Xcvcb vcb 0 cap_cmim w=100e-6 l=100e-6 m=1
Xp1 cb1 sw_n vcb vcb sg13_hv_pmos w=120u l=0.4u ng=12 m=1
Xn1 cb1 sw_n 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
Xc1 cb1 0 cap_cmim w=14e-6 l=14e-6 m=1
Xp2 cb2 sw_n vcb vcb sg13_hv_pmos w=120u l=0.4u ng=12 m=1
Xn2 cb2 sw_n 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
Xc2 cb2 0 cap_cmim w=14e-6 l=14e-6 m=1
Xp3 cb3 sw_n vcb vcb sg13_hv_pmos w=120u l=0.4u ng=12 m=1
Xn3 cb3 sw_n 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
Xc3 cb3 0 cap_cmim w=14e-6 l=14e-6 m=1
Xp4 cb4 sw_n vcb vcb sg13_hv_pmos w=120u l=0.4u ng=12 m=1
Xn4 cb4 sw_n 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
Xc4 cb4 0 cap_cmim w=14e-6 l=14e-6 m=1

.options method=gear reltol=1e-4

.control
save v(data) v(sw_n) v(cb1) v(vcc) v(vddl) v(vcb) i(vvcc) i(vvddl)
+ v(xdut.dn) v(xdut.dt) v(xdut.sa) v(xdut.sb) v(xdut.x) v(xdut.xn) v(xdut.vcas) v(xdut.vmid)
+ v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4)
tran 1p 25n 0 2p

meas tran vl find v(vddl) at=1n
meas tran vh find v(vcc) at=1n
meas tran vc find v(vcb) at=1n

* EDGES
* edges are counted from 1 ns, so the n-th data edge pairs with the n-th sw_n edge
meas tran t_dr when v(data)=vl/2 rise=2 from=1n
meas tran t_df when v(data)=vl/2 fall=2 from=1n
meas tran t_sf when v(sw_n)=vh/2 fall=2 from=1n
meas tran t_sr when v(sw_n)=vh/2 rise=2 from=1n
meas tran sf90 when v(sw_n)='0.9*vh' fall=2 from=1n
meas tran sf10 when v(sw_n)='0.1*vh' fall=2 from=1n
meas tran sr10 when v(sw_n)='0.1*vh' rise=2 from=1n
meas tran sr90 when v(sw_n)='0.9*vh' rise=2 from=1n
meas tran cr10 when v(cb1)='0.1*vc' rise=2 from=1n
meas tran cr90 when v(cb1)='0.9*vc' rise=2 from=1n
meas tran cf90 when v(cb1)='0.9*vc' fall=2 from=1n
meas tran cf10 when v(cb1)='0.1*vc' fall=2 from=1n

* ISOLATED BITS
meas tran one_start when v(sw_n)=vh/2 fall=3 from=1n
meas tran one_end when v(sw_n)=vh/2 rise=3 from=1n
meas tran zero_start when v(sw_n)=vh/2 rise=4 from=1n
meas tran zero_end when v(sw_n)=vh/2 fall=5 from=1n

* SUPPLY CURRENTS
* dynamic over the 32 bits, static with data held high and low
meas tran i_vddl avg i(vvddl) from=2n to=10n
meas tran i_vcc avg i(vvcc) from=2n to=10n
meas tran i_vcc_high avg i(vvcc) from=11.5n to=12n
meas tran i_vcc_low avg i(vvcc) from=14.5n to=15n

* TERMINAL VOLTAGES
* every terminal pair of every lv and hv device, supply cycles included
let lv_max = 0
foreach pair v(vddl) v(data) v(xdut.dn) v(xdut.dt) v(xdut.sa) v(xdut.sb)
+ v(vddl)-v(data) v(vddl)-v(xdut.dn) v(vddl)-v(xdut.dt) v(vddl)-v(xdut.sa) v(vddl)-v(xdut.sb)
+ v(data)-v(xdut.dn) v(data)-v(xdut.dt) v(xdut.dt)-v(xdut.sa) v(xdut.dn)-v(xdut.sb)
  let m = vecmax(abs($pair))
  let lv_max = (lv_max + m + abs(lv_max - m)) / 2
end
let hv_max = 0
foreach pair v(vcc) v(xdut.x) v(xdut.xn) v(xdut.vcas) v(xdut.vmid) v(xdut.sa) v(xdut.sb)
+ v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(sw_n) v(cb1) v(vcb)
+ v(vcc)-v(xdut.x) v(vcc)-v(xdut.xn) v(vcc)-v(xdut.a1) v(vcc)-v(xdut.a2) v(vcc)-v(xdut.a3)
+ v(vcc)-v(xdut.a4) v(vcc)-v(sw_n) v(vcc)-v(xdut.vcas)
+ v(xdut.x)-v(xdut.xn) v(xdut.x)-v(xdut.a1) v(xdut.a1)-v(xdut.a2) v(xdut.a2)-v(xdut.a3)
+ v(xdut.a3)-v(xdut.a4) v(xdut.a4)-v(sw_n)
+ v(xdut.xn)-v(xdut.vcas) v(xdut.xn)-v(xdut.sa) v(xdut.vcas)-v(xdut.sa)
+ v(xdut.x)-v(xdut.vcas) v(xdut.x)-v(xdut.sb) v(xdut.vcas)-v(xdut.sb) v(xdut.vcas)-v(xdut.vmid)
+ v(sw_n)-v(cb1) v(sw_n)-v(vcb) v(cb1)-v(vcb)
  let m = vecmax(abs($pair))
  let hv_max = (hv_max + m + abs(hv_max - m)) / 2
end

let sw_rise = (sr90 - sr10) * 1e12
let sw_fall = (sf10 - sf90) * 1e12
let cb_rise = (cr90 - cr10) * 1e12
let cb_fall = (cf10 - cf90) * 1e12
let delay_rise = (t_sf - t_dr) * 1e12
let delay_fall = (t_sr - t_df) * 1e12
let pwd = delay_rise - delay_fall
let iso_one = (one_end - one_start) * 1e12
let iso_zero = (zero_end - zero_start) * 1e12
let ivddl = -i_vddl * 1e3
let ivcc = -i_vcc * 1e3
let ivcc_static = -1e3 * (i_vcc_low + i_vcc_high - abs(i_vcc_low - i_vcc_high)) / 2

echo "sw_rise_ps = $&sw_rise"
echo "sw_fall_ps = $&sw_fall"
echo "cb_rise_ps = $&cb_rise"
echo "cb_fall_ps = $&cb_fall"
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "pwd_ps = $&pwd"
echo "iso_one_ps = $&iso_one"
echo "iso_zero_ps = $&iso_zero"
echo "ivddl_ma = $&ivddl"
echo "ivcc_ma = $&ivcc"
echo "ivcc_static_ma = $&ivcc_static"
echo "lv_max_v = $&lv_max"
echo "hv_max_v = $&hv_max"
.endc
.end
