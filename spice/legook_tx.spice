* Legook transmitter top level
.include $ROOT/spice/legook_coil.spice

.subckt legook_tx rf_in rf_out data code4 code3 code2 code1 code0 clk thp thn cmp_out vcc vddl gnd

* INPUT MATCH, a shunt 55 fF and a series 140 pH from the driver's 16 ohm, the shunt
* grown for the drawn core
Xcin rf_in gnd cap_cmim w=6e-6 l=6e-6 m=1
Xlin rf_in din legook_coil l=140p

* CORE AND INTERSTAGE SHUNT COIL
Xcore din dout col vb_drv vcc_drv vb_pa vcb sw_n vcc_pa vcc gnd legook_core
Xlmid dout vcc_drv legook_coil l=15p

* OUTPUT MATCH: the choke, a series MIM and a shunt coil at rf_out bring the 50 ohm
* load down to what the cells need behind the output tree's lines
Xlout col vcc_pa legook_coil l=75p
Xcout col rf_out cap_cmim w=9e-6 l=9e-6 m=1
Xlsh rf_out gnd legook_coil l=50p

* MODULATOR
Xmoddrv data sw_n vddl vcc gnd legook_moddrv

* BIAS AND TRIM
Xbias i_trim vb_pa vb_drv vcc_drv vcb vcc_pa vcc gnd legook_bias
Xdac code4 code3 code2 code1 code0 i_trim i_det vddl vcc gnd legook_dac

* DETECTOR AND COMPARATOR
Xdetector rf_out det rep i_det vcc gnd legook_detector
Xcomparator rep det thp thn clk cmp_out vcc vddl gnd legook_comparator

* SUPPLY DECOUPLING
Xdecvcc1 vcc gnd cap_cmim w=60e-6 l=60e-6 m=1
Xdecvcc2 vcc gnd cap_cmim w=60e-6 l=60e-6 m=1
Xdecvddl vddl gnd cap_cmim w=40e-6 l=40e-6 m=1
.ends legook_tx
