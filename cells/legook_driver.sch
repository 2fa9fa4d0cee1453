v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-EMITTER DRIVER} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -360 -180 0 0 {name=p1 lab=in}
C {iopin.sym} -360 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -360 -140 0 0 {name=p3 lab=vb}
C {iopin.sym} -360 -120 0 0 {name=p4 lab=vcc_drv}
C {iopin.sym} -360 -100 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=bs}
T {0.6 pF DC block, 4 ohm at 60 GHz} -180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 140 0 0 {name=R1 w=12e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 110 0 0 {name=l3 lab=bs}
C {lab_pin.sym} -200 170 0 0 {name=l4 lab=bd}
T {17 ohm series base resistor: the input match and mu above 1, with the cells still compressed at ss_hot} -180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=R2 w=2e-6 l=1.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 110 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 0 170 0 0 {name=l6 lab=bd}
T {250 ohm ballast, the replica in the bias block is scaled to it} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=bd}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=de}
C {lab_pin.sym} 220 0 0 1 {name=l10 lab=gnd}
T {Nx 8, 6 mA} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=R3 w=20e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l17 lab=de}
C {lab_pin.sym} 200 330 0 0 {name=l18 lab=gnd}
T {10 ohm emitter degeneration: the driver heats 15 K, and without it the electrothermal loop gain nears one} 240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C5 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=de}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=C6 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l21 lab=de}
C {lab_pin.sym} 500 330 0 0 {name=l22 lab=gnd}
T {4.8 pF RF ground of the emitter, 0.55 ohm at 60 GHz} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=vcc_drv}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=gnd}
T {2.4 pF local decoupling of the collector rail} 420 -10 0 0 0.2 0.2 {}
