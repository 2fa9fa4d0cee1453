v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE POWER CELL} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -360 -180 0 0 {name=p1 lab=in}
C {iopin.sym} -360 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -360 -140 0 0 {name=p3 lab=vb}
C {iopin.sym} -360 -120 0 0 {name=p4 lab=vcb}
C {iopin.sym} -360 -100 0 0 {name=p5 lab=sw_n}
C {iopin.sym} -360 -80 0 0 {name=p6 lab=vcc}
C {iopin.sym} -360 -60 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=bce}
T {0.49 pF DC block, part of the interstage} -180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 140 0 0 {name=R1 w=2e-6 l=1.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 110 0 0 {name=l3 lab=vb}
C {lab_pin.sym} -200 170 0 0 {name=l4 lab=bce}
T {250 ohm ballast: limits the base current while the CE device saturates in the OFF state, and recovers the base node within 0.2 ns} -180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=bce}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=gnd}
T {CE, Nx 8 at 6 mA, 0.75 mA a unit near peak fT} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=bcb}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=gnd}
T {CB, same size as the CE; base held low in both states so Vce may reach 3.3 V} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l13 lab=bcb}
C {lab_pin.sym} 200 -30 0 0 {name=l14 lab=gnd}
T {0.22 pF RF ground of the CB base, small enough for a 50 ps switching edge} 220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -160 0 0 {name=M1 l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l15 lab=vcb}
C {lab_pin.sym} 380 -160 0 0 {name=l16 lab=sw_n}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=bcb}
C {lab_pin.sym} 420 -160 0 1 {name=l18 lab=vcb}
T {pull-up with only 1.35 V of gate drive, so wide} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=bcb}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=sw_n}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=gnd}
T {pull-down with the full vcc gate drive} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -90 0 0 {name=l23 lab=vcb}
C {lab_pin.sym} 600 -30 0 0 {name=l24 lab=gnd}
T {1.9 pF local share of the vcb decoupling} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 800 -30 0 0 {name=l26 lab=gnd}
T {1.9 pF RF return of the output choke} 820 -70 0 0 0.2 0.2 {}
C {capa.sym} 1000 -60 0 0 {name=C5 m=1 value=8f}
C {lab_pin.sym} 1000 -90 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1000 -30 0 0 {name=l28 lab=gnd}
C {capa.sym} 1100 -60 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1100 -90 0 0 {name=l29 lab=bce}
C {lab_pin.sym} 1100 -30 0 0 {name=l30 lab=gnd}
C {capa.sym} 1200 -60 0 0 {name=C7 m=1 value=4f}
C {lab_pin.sym} 1200 -90 0 0 {name=l31 lab=bcb}
C {lab_pin.sym} 1200 -30 0 0 {name=l32 lab=gnd}
T {wire estimates: 40 um of collector strap, 25 um of CE base, 20 um of CB base} 1000 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=M3 l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l33 lab=vcb}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=sw}
C {lab_pin.sym} 420 190 0 1 {name=l35 lab=bcb}
C {lab_pin.sym} 420 160 0 1 {name=l36 lab=gnd}
T {NMOS boost of the ON edge: 2.5 V of gate drive where the PMOS has 1.35 V} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 160 0 0 {name=M4 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=sw_n}
C {lab_pin.sym} 620 190 0 1 {name=l39 lab=sw}
C {lab_pin.sym} 620 160 0 1 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M5 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=sw}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=sw_n}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=gnd}
T {local inverter for the boost gate; strong pull-down ends the boost early on the OFF edge} 640 290 0 0 0.2 0.2 {}
