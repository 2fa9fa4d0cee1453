Legook bias block testbench

.param itrim=0.75m
.options method=gear reltol=1e-4

* SUPPLY
Vvcc vcc 0 {vdd}
Vdut vcc vcc_dut 0

* TRIM CURRENT
* PTAT like the DAC mirror, 1 Mohm output resistance
Btrim 0 trim_src I = itrim*(temper+273.15)/300.15
Vtrim trim_src i_trim 0
Rtrim vcc i_trim 1meg

Xdut i_trim vb_pa vb_drv vcc_drv vcb vcc_dut 0 legook_bias

* POWER CELL CE DEVICES
XRc1 vb_pa bc1 0 rppd w=2u l=1.65u m=1 b=0
XRc2 vb_pa bc2 0 rppd w=2u l=1.65u m=1 b=0
XRc3 vb_pa bc3 0 rppd w=2u l=1.65u m=1 b=0
XRc4 vb_pa bc4 0 rppd w=2u l=1.65u m=1 b=0
XQc1 cc1 bc1 0 0 npn13G2 Nx=8
XQc2 cc2 bc2 0 0 npn13G2 Nx=8
XQc3 cc3 bc3 0 0 npn13G2 Nx=8
XQc4 cc4 bc4 0 0 npn13G2 Nx=8
Rc1 cc1 col 2
Rc2 cc2 col 2
Rc3 cc3 col 2
Rc4 cc4 col 2
Vcol col 0 0.45

* DRIVER DEVICES, COLLECTORS ON VCC_DRV THROUGH THE CHOKE
XRd1 vb_drv bd1 0 rppd w=2u l=1.65u m=1 b=0
XRd2 vb_drv bd2 0 rppd w=2u l=1.65u m=1 b=0
XQd1 cd1 bd1 0 0 npn13G2 Nx=8
XQd2 cd2 bd2 0 0 npn13G2 Nx=8
Rd1 cd1 choke 1.5
Rd2 cd2 choke 1.5
Vdrv vcc_drv choke 0

* CB BASE SWITCHES ON VCB
* gate high is OFF, runs of four bits at 4 Gb/s start at 20 ns
Vcbm vcb cb_rail 0
Vpat pat 0 PULSE({vdd} 0 20n 30p 30p 970p 2n)
Rg1 pat g1 50
Rg2 pat g2 50
Rg3 pat g3 50
Rg4 pat g4 50
XMp1 cbb1 g1 cb_rail cb_rail sg13_hv_pmos w=120u l=0.4u ng=12 m=1
XMp2 cbb2 g2 cb_rail cb_rail sg13_hv_pmos w=120u l=0.4u ng=12 m=1
XMp3 cbb3 g3 cb_rail cb_rail sg13_hv_pmos w=120u l=0.4u ng=12 m=1
XMp4 cbb4 g4 cb_rail cb_rail sg13_hv_pmos w=120u l=0.4u ng=12 m=1
XMn1 cbb1 g1 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMn2 cbb2 g2 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMn3 cbb3 g3 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XMn4 cbb4 g4 0 0 sg13_hv_nmos w=40u l=0.45u ng=8 m=1
XCb1 cbb1 0 cap_cmim w=14.14u l=14.14u m=1
XCb2 cbb2 0 cap_cmim w=14.14u l=14.14u m=1
XCb3 cbb3 0 cap_cmim w=14.14u l=14.14u m=1
XCb4 cbb4 0 cap_cmim w=14.14u l=14.14u m=1

.control
save v(vb_pa) v(vb_drv) v(vcc_drv) v(vcb) v(i_trim) v(vcc_dut)
save i(vdut) i(vdrv) i(vcbm) i(vcol) i(vtrim)
save v(xdut.rep_c) v(xdut.n2_cb) v(xdut.ep_cb) v(xdut.y_cb) v(xdut.n2_dr) v(xdut.ep_dr) v(xdut.y_dr)

* FULL SCALE
tran 10p 30n 0 20p

* AVERAGES BEFORE THE PATTERN, DIP DURING IT
meas tran vpa avg v(vb_pa) from=15n to=20n
meas tran vdrv avg v(vb_drv) from=15n to=20n
meas tran vccdrv avg v(vcc_drv) from=15n to=20n
meas tran vcbdc avg v(vcb) from=15n to=20n
meas tran vtrim avg v(i_trim) from=15n to=20n
meas tran idut avg i(vdut) from=15n to=20n
meas tran idrv avg i(vdrv) from=15n to=20n
meas tran icbdc avg i(vcbm) from=15n to=20n
meas tran icell avg i(vcol) from=15n to=20n
meas tran itrimdc avg i(vtrim) from=15n to=20n
meas tran vcbmin min v(vcb) from=20n to=30n
meas tran icbsw avg i(vcbm) from=20n to=30n

* HBT COLLECTOR-EMITTER PEAKS
let vce = vector(9)
let vce[0] = vecmax(v(vcc_dut) - v(vcb))
let vce[1] = vecmax(v(vcc_dut) - v(vcc_drv))
let vce[2] = vecmax(v(vcc_drv) - v(vb_pa))
let vce[3] = vecmax(v(vcc_drv) - v(vb_drv))
let vce[4] = vecmax(v(xdut.rep_c))
let vce[5] = vecmax(v(xdut.n2_cb) - v(xdut.ep_cb))
let vce[6] = vecmax(v(xdut.n2_dr) - v(xdut.ep_dr))
let vce[7] = vecmax(v(xdut.y_cb))
let vce[8] = vecmax(v(xdut.y_dr))

* FIGURES
let vb_pa_v = vpa
let vb_drv_v = vdrv
let vb_offset_mv = 1000*(vdrv - vpa)
let vcc_drv_v = vccdrv
let vcb_v = vcbdc
let i_trim_v = vtrim
let vcb_droop_mv = 1000*(vcbdc - vcbmin)
let vcb_avg_ma = 1000*icbsw
let ibias_ma = 1000*(idut - idrv - icbdc)
let drv_ma = 1000*idrv
* four cells of 8 x i_trim each
let cell_ratio = -icell/(32*itrimdc)
let hbt_vce_peak_v = vecmax(vce)
print vb_pa_v vb_drv_v vb_offset_mv vcc_drv_v vcb_v i_trim_v vcb_droop_mv vcb_avg_ma ibias_ma drv_ma cell_ratio hbt_vce_peak_v

* CODE 0
alterparam itrim=0.225m
reset
tran 10p 30n 0 20p

* AVERAGES BEFORE THE PATTERN, DIP DURING IT
meas tran vpa avg v(vb_pa) from=15n to=20n
meas tran vdrv avg v(vb_drv) from=15n to=20n
meas tran vccdrv avg v(vcc_drv) from=15n to=20n
meas tran vcbdc avg v(vcb) from=15n to=20n
meas tran vtrim avg v(i_trim) from=15n to=20n
meas tran idut avg i(vdut) from=15n to=20n
meas tran idrv avg i(vdrv) from=15n to=20n
meas tran icbdc avg i(vcbm) from=15n to=20n
meas tran icell avg i(vcol) from=15n to=20n
meas tran itrimdc avg i(vtrim) from=15n to=20n
meas tran vcbmin min v(vcb) from=20n to=30n
meas tran icbsw avg i(vcbm) from=20n to=30n

* HBT COLLECTOR-EMITTER PEAKS
let vce = vector(9)
let vce[0] = vecmax(v(vcc_dut) - v(vcb))
let vce[1] = vecmax(v(vcc_dut) - v(vcc_drv))
let vce[2] = vecmax(v(vcc_drv) - v(vb_pa))
let vce[3] = vecmax(v(vcc_drv) - v(vb_drv))
let vce[4] = vecmax(v(xdut.rep_c))
let vce[5] = vecmax(v(xdut.n2_cb) - v(xdut.ep_cb))
let vce[6] = vecmax(v(xdut.n2_dr) - v(xdut.ep_dr))
let vce[7] = vecmax(v(xdut.y_cb))
let vce[8] = vecmax(v(xdut.y_dr))

* FIGURES
let vb_pa_v_code0 = vpa
let vb_drv_v_code0 = vdrv
let vb_offset_mv_code0 = 1000*(vdrv - vpa)
let vcc_drv_v_code0 = vccdrv
let vcb_v_code0 = vcbdc
let i_trim_v_code0 = vtrim
let vcb_droop_mv_code0 = 1000*(vcbdc - vcbmin)
let vcb_avg_ma_code0 = 1000*icbsw
let ibias_ma_code0 = 1000*(idut - idrv - icbdc)
let drv_ma_code0 = 1000*idrv
* four cells of 8 x i_trim each
let cell_ratio_code0 = -icell/(32*itrimdc)
let hbt_vce_peak_v_code0 = vecmax(vce)
print vb_pa_v_code0 vb_drv_v_code0 vb_offset_mv_code0 vcc_drv_v_code0 vcb_v_code0 i_trim_v_code0 vcb_droop_mv_code0 vcb_avg_ma_code0 ibias_ma_code0 drv_ma_code0 cell_ratio_code0 hbt_vce_peak_v_code0
.endc

.end
