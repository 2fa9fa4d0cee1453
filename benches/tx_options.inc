* Simulator options for the whole transmitter from its operating point. The
* shunts, the raised gmin and iteration limits and the bias guesses get Newton
* past the self-heated HBTs and the self-biased DAC, which stall it from zero at
* some corners. A guess on the current loop's hold node sends Newton astray, so
* it has none.
* The drawn lines and the trees' node capacitance ring near 0.5 to 1 THz, and
* with the default trtol of 7 that faint ringing holds the time step about a
* quarter shorter. trtol is 20, which moved tran's figures at the four corners
* by 0.03 dB, 1 ps and 0.6 % at most.
.options method=gear reltol=1e-4 trtol=20 rshunt=1e8 gmin=1e-11 itl1=400 itl2=400 itl6=100
.nodeset v(xdut.vb_pa)=0.87 v(xdut.vb_drv)=0.87 v(xdut.vcc_drv)=1.41 v(xdut.vcb)=1.36
