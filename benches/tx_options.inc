* Simulator options for the whole transmitter from its operating point. The
* shunts and the bias guesses get Newton past the self-heated HBTs and the
* self-biased DAC, which stall it from zero at some corners.
.options method=gear reltol=1e-4 rshunt=1e8
.nodeset v(xdut.vb_pa)=0.87 v(xdut.vb_drv)=0.87 v(xdut.vcc_drv)=1.41 v(xdut.vcb)=1.36 v(xdut.i_trim)=1.65
