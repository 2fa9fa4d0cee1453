* Legook modulator driver into the four power cells, edge delays and lone bits

* SUPPLIES, the driver on a vcc source of its own so that its current can be read
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vcore vcc_core 0 {vdd}

* DATA, 4 Gb/s with 30 ps edges through 50 ohm, from 1 ns:
* 111111 000000 1 000000 111111 0 11, then low
Vdata data_src 0 pwl(0p 0 1000p 0 1030p {vddl} 2500p {vddl} 2530p 0 4000p 0 4030p {vddl}
+ 4250p {vddl} 4280p 0 5750p 0 5780p {vddl} 7250p {vddl} 7280p 0 7500p 0 7530p {vddl}
+ 8000p {vddl} 8030p 0)
Rdata data_src data 50

Xdut data sw_n vddl vcc 0 legook_moddrv

* LOAD, the four power cells with their rails held at their operating points, no carrier
Xcore din dout col vb_drv vcc_drv vb_pa vcb sw_n vcc_pa vcc_core 0 legook_core
Rdin din 0 50
Vvb_drv vb_drv 0 0.95
Vvcc_drv vcc_drv 0 1.43
Rdout dout vcc_drv 1
Vvb_pa vb_pa 0 0.885
Vvcb vcb 0 1.36
Rcol col vcc_pa 1
Rvcc_pa vcc_core vcc_pa 1

.options method=gear reltol=1e-4
.control
save v(data) v(sw_n) v(xcore.xcell1_sw) v(xcore.xcell1_bcb) v(vcb) v(vcc) v(vddl) i(vvcc) i(vvddl)
save v(xdut.din) v(xdut.inv1) v(xdut.inv2) v(xdut.inv3) v(xdut.on_drv) v(xdut.on_src) v(xdut.off_pre)
save v(xdut.off_drv) v(xdut.off_src) v(xdut.lift_mid) v(xdut.lift_b) v(xdut.drive) v(xdut.drive_b)
save v(xdut.vcas) v(xdut.vmid)
tran 0.5p 9n 0 1p

meas tran vl find v(vddl) at=0.5n
meas tran vh find v(vcc) at=0.5n
meas tran vc find v(vcb) at=0.5n
meas tran vo find v(xcore.xcell1_bcb) at=0.5n

* SETTLED EDGES, the CB base between its OFF level (vlo) and vcb
meas tran t_data_on when v(data)=vl/2 rise=1
meas tran t_data_off when v(data)=vl/2 fall=1
meas tran t_swn_on when v(sw_n)=vh/2 fall=1
meas tran t_swn_off when v(sw_n)=vh/2 rise=1
meas tran t_sw_on when v(xcore.xcell1_sw)=vh/2 rise=1
meas tran t_sw_off when v(xcore.xcell1_sw)=vh/2 fall=1
meas tran cb10 when v(xcore.xcell1_bcb)='vo+0.1*(vc-vo)' rise=1
meas tran cb90 when v(xcore.xcell1_bcb)='vo+0.9*(vc-vo)' rise=1
meas tran cf90 when v(xcore.xcell1_bcb)='vo+0.9*(vc-vo)' fall=1
meas tran cf10 when v(xcore.xcell1_bcb)='vo+0.1*(vc-vo)' fall=1

* LONE BITS, ON after six OFF and OFF after six ON
meas tran lone_swn_start when v(sw_n)=vh/2 fall=2
meas tran lone_swn_end when v(sw_n)=vh/2 rise=2
meas tran lone_sw_start when v(xcore.xcell1_sw)=vh/2 rise=2
meas tran lone_sw_end when v(xcore.xcell1_sw)=vh/2 fall=2
meas tran lone_sw_peak max v(xcore.xcell1_sw) from=4n to=5.5n
meas tran lone_off_start when v(sw_n)=vh/2 rise=3
meas tran lone_off_end when v(sw_n)=vh/2 fall=4

* SUPPLY CURRENTS, over the bits and with data held low
meas tran i_vcc avg i(vvcc) from=1n to=8n
meas tran i_vddl avg i(vvddl) from=1n to=8n
meas tran i_vcc_idle avg i(vvcc) from=0.2n to=0.9n

* DEVICE STRESS, every terminal pair of the driver's devices
let lv_max = 0
foreach pair v(xdut.inv1)-v(xdut.din) v(xdut.inv1)-v(vddl) v(xdut.din)-v(vddl) v(xdut.inv1) v(xdut.din)
+ v(xdut.inv2)-v(xdut.inv1) v(xdut.inv2)-v(vddl) v(xdut.inv2) v(xdut.inv3)-v(xdut.inv2)
+ v(xdut.inv3)-v(vddl) v(xdut.inv3) v(xdut.on_drv)-v(xdut.inv3) v(xdut.on_drv)-v(vddl)
+ v(xdut.on_drv) v(xdut.on_src)-v(xdut.on_drv) v(xdut.on_src)-v(vddl) v(xdut.on_src)
+ v(xdut.off_pre)-v(xdut.inv3) v(xdut.off_pre)-v(vddl) v(xdut.off_pre)
+ v(xdut.off_drv)-v(xdut.off_pre) v(xdut.off_drv)-v(vddl) v(xdut.off_drv)
+ v(xdut.off_src)-v(xdut.off_drv) v(xdut.off_src)-v(vddl) v(xdut.off_src)
  let m = vecmax(abs($pair))
  let lv_max = (lv_max + m + abs(lv_max - m)) / 2
end
let hv_max = 0
foreach pair v(xdut.drive)-v(xdut.vcas) v(xdut.drive)-v(xdut.off_src) v(xdut.drive)
+ v(xdut.vcas)-v(xdut.off_src) v(xdut.vcas) v(xdut.off_src) v(xdut.lift_mid)-v(xdut.vcas)
+ v(xdut.lift_mid)-v(xdut.on_src) v(xdut.lift_mid) v(xdut.vcas)-v(xdut.on_src) v(xdut.on_src)
+ v(xdut.lift_b)-v(xdut.drive_b) v(xdut.lift_b)-v(xdut.lift_mid) v(xdut.lift_b)
+ v(xdut.drive_b)-v(xdut.lift_mid) v(xdut.drive_b) v(xdut.drive)-v(xdut.lift_b) v(xdut.drive)-v(vcc)
+ v(xdut.lift_b)-v(vcc) v(xdut.drive_b)-v(vcc) v(xdut.drive)-v(xdut.drive_b) v(sw_n)-v(xdut.drive)
+ v(sw_n)-v(vcc) v(sw_n) v(xdut.vcas)-v(xdut.vmid) v(xdut.vmid)
  let m = vecmax(abs($pair))
  let hv_max = (hv_max + m + abs(hv_max - m)) / 2
end

let delay_on_ps = (t_swn_on - t_data_on) * 1e12
let delay_off_ps = (t_swn_off - t_data_off) * 1e12
let skew_ps = delay_on_ps - delay_off_ps
let sw_delay_on_ps = (t_sw_on - t_data_on) * 1e12
let sw_delay_off_ps = (t_sw_off - t_data_off) * 1e12
let sw_skew_ps = sw_delay_on_ps - sw_delay_off_ps
let lone_swn_ps = (lone_swn_end - lone_swn_start) * 1e12
let lone_sw_ps = (lone_sw_end - lone_sw_start) * 1e12
let lone_sw_pct = 100 * lone_sw_peak / vh
let lone_off_ps = (lone_off_end - lone_off_start) * 1e12
let cb_rise_ps = (cb90 - cb10) * 1e12
let cb_fall_ps = (cf10 - cf90) * 1e12
let ivcc_ma = -1e3 * i_vcc
let ivcc_idle_ma = -1e3 * i_vcc_idle
let ivddl_ma = -1e3 * i_vddl
let lv_max_v = lv_max
let hv_max_v = hv_max
print delay_on_ps delay_off_ps skew_ps sw_delay_on_ps sw_delay_off_ps sw_skew_ps
print lone_swn_ps lone_sw_ps lone_sw_pct
print lone_off_ps
print cb_rise_ps cb_fall_ps
print ivcc_ma ivcc_idle_ma ivddl_ma lv_max_v hv_max_v
.endc
.end
