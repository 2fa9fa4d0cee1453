* Legook detector slope at 2.5 and 3.5 dBm output
.include $ROOT/spice/legook_coil.spice

Xdut rf_out det rep i_det vcc 0 legook_detector
Xdac code4 code3 code2 code1 code0 i_trim i_det vddl vcc 0 legook_dac

* SUPPLIES
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}

* OUTPUT NODE, 50 ohm source into the 50 ohm load: 2.5 dBm, then 3.5 dBm from 30 ns.
* The filters settle to within 0.1 mV in about 20 ns of a level change, so each
* level is read over the 3 ns before the next change.
Vrf rf_src 0 dc 0 sin(0 {sqrt(400*1e-3*10**(0.25))} 60e9)
Bstep rf_drive 0 v = v(rf_src) * (time < 30n ? 1 : 1.1220185)
Rrf rf_drive rf_out 50
Rload rf_out 0 50

* DAC AT FULL SCALE, i_trim into the bias block's mirror diode
Vcode code_src 0 {vddl}
Rcode4 code_src code4 1k
Rcode3 code_src code3 1k
Rcode2 code_src code2 1k
Rcode1 code_src code1 1k
Rcode0 code_src code0 1k
Xmtrim i_trim i_trim 0 0 sg13_hv_nmos w=80u l=2u ng=8 m=1

.options method=gear reltol=1e-4
.control
save v(det) v(rep)
tran 1p 60n 0 1p
let diff = v(rep) - v(det)
meas tran low avg diff from=27n to=30n
meas tran high avg diff from=57n to=60n
meas tran det_v avg v(det) from=27n to=30n
meas tran rep_v avg v(rep) from=27n to=30n
let slope_mv_db = (high - low) * 1000
print slope_mv_db
.endc
.end
