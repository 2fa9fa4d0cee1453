v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE POWER CELL WITH CURRENT STEERING} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -360 -180 0 0 {name=p1 lab=in}
C {iopin.sym} -360 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -360 -140 0 0 {name=p3 lab=dump}
C {iopin.sym} -360 -120 0 0 {name=p4 lab=vb}
C {iopin.sym} -360 -100 0 0 {name=p5 lab=vcb}
C {iopin.sym} -360 -80 0 0 {name=p6 lab=sw_n}
C {iopin.sym} -360 -60 0 0 {name=p7 lab=vcc}
C {iopin.sym} -360 -40 0 0 {name=p8 lab=gnd}
T {The CE current never stops: the data steers it to out through Q2 or to dump through Q3.} -200 -230 0 0 0.2 0.2 {}
T {Q1 therefore never saturates, and its bias holds the same point under any data pattern.} -200 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=bce}
T {0.10 pF series arm of the interstage L-match; the input tree's lines add the rest of its series inductance} -180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 140 0 0 {name=R1 w=2e-6 l=1.65e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 110 0 0 {name=l3 lab=vb}
C {lab_pin.sym} -200 170 0 0 {name=l4 lab=bce}
T {250 ohm ballast} -180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=bce}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=gnd}
T {CE, Nx 4 at 3.75 mA, 0.94 mA a unit near peak fT} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=bcb}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=gnd}
T {CB, same size as the CE; base held low in both states so Vce may reach 3.3 V} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -230 0 1 {name=l45 lab=dump}
C {lab_pin.sym} -20 -200 0 0 {name=l46 lab=bdump}
C {lab_pin.sym} 20 -170 0 1 {name=l47 lab=mid}
C {lab_pin.sym} 20 -200 0 1 {name=l48 lab=gnd}
T {dump CB, takes the CE current in the OFF state} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l13 lab=bcb}
C {lab_pin.sym} 200 -30 0 0 {name=l14 lab=gnd}
T {0.22 pF RF ground of the CB base, small enough for a 50 ps switching edge} 220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C8 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l49 lab=bdump}
C {lab_pin.sym} 200 -170 0 0 {name=l50 lab=gnd}
T {same for the dump base} 220 -210 0 0 0.2 0.2 {}
T {BASE SWITCHES} 400 -300 0 0 0.3 0.3 {}
T {NMOS from vcb with the full vcc gate swing carry each base up; a narrow PMOS finishes the swing to vcb, where the NMOS runs out of gate drive.} 400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=bcb}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=sw_n}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=vlo}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=gnd}
T {CB pull-down to vlo, on sw_n itself, so that it takes the base as M1 lets go} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=M3 l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l33 lab=vcb}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=sw}
C {lab_pin.sym} 420 190 0 1 {name=l35 lab=bcb}
C {lab_pin.sym} 420 160 0 1 {name=l36 lab=gnd}
T {CB pull-up, 1.1 V of gate drive above vcb} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=M1 l=0.4u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l71 lab=vcb}
C {lab_pin.sym} 380 320 0 0 {name=l72 lab=sw_n}
C {lab_pin.sym} 420 350 0 1 {name=l73 lab=bcb}
C {lab_pin.sym} 420 320 0 1 {name=l74 lab=vcb}
T {CB pull-up to vcb; 120 um, so that the base reaches vcb within a bit at ss_hot, where M3 runs out of gate drive} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -480 0 0 {name=M10 l=0.4u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l75 lab=vcb}
C {lab_pin.sym} 380 -480 0 0 {name=l76 lab=sw}
C {lab_pin.sym} 420 -450 0 1 {name=l77 lab=bdump}
C {lab_pin.sym} 420 -480 0 1 {name=l78 lab=vcb}
T {dump hold at vcb, on one inverter after sw_n so the dump rises before the CB falls} 440 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=M6 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l51 lab=bdump}
C {lab_pin.sym} 380 -160 0 0 {name=l52 lab=sw}
C {lab_pin.sym} 420 -130 0 1 {name=l53 lab=vlo}
C {lab_pin.sym} 420 -160 0 1 {name=l54 lab=gnd}
T {dump pull-down to vlo, one inverter after sw_n} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -320 0 0 {name=M7 l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l55 lab=vcb}
C {lab_pin.sym} 380 -320 0 0 {name=l56 lab=swb}
C {lab_pin.sym} 420 -290 0 1 {name=l57 lab=bdump}
C {lab_pin.sym} 420 -320 0 1 {name=l58 lab=gnd}
T {dump pull-up, as M3, on the second inverter} 440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -90 0 0 {name=l23 lab=vcb}
C {lab_pin.sym} 600 -30 0 0 {name=l24 lab=gnd}
T {1.9 pF local share of the vcb decoupling} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l25 lab=dump}
C {lab_pin.sym} 800 -30 0 0 {name=l26 lab=gnd}
T {1.9 pF RF return of the dump collector and the output choke} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 160 0 0 {name=M4 l=0.4u w=96u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=sw_n}
C {lab_pin.sym} 620 190 0 1 {name=l39 lab=sw}
C {lab_pin.sym} 620 160 0 1 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M5 l=0.45u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=sw}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=sw_n}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=gnd}
T {local inverter for M3, M6, M10 and the second inverter, sized for 60 ps edges} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=M8 l=0.4u w=72u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l63 lab=vcc}
C {lab_pin.sym} 780 160 0 0 {name=l64 lab=sw}
C {lab_pin.sym} 820 190 0 1 {name=l65 lab=swb}
C {lab_pin.sym} 820 160 0 1 {name=l66 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M9 l=0.45u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l67 lab=swb}
C {lab_pin.sym} 780 300 0 0 {name=l68 lab=sw}
C {lab_pin.sym} 820 330 0 1 {name=l69 lab=gnd}
C {lab_pin.sym} 820 300 0 1 {name=l70 lab=gnd}
T {second local inverter for M7, three quarters of the first, so that it loads sw less} 840 290 0 0 0.2 0.2 {}
T {OFF LEVEL OF THE BASES} 1000 -300 0 0 0.3 0.3 {}
T {vlo sits a diode drop above ground, so each base swings 0.5 to 0.6 V and the CB turns on without a dead time} 1000 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -160 0 0 {name=RLO w=1e-6 l=36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -190 0 0 {name=l80 lab=vcc}
C {lab_pin.sym} 1000 -130 0 0 {name=l81 lab=vlo}
T {0.16 mA standing current} 1020 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -160 0 0 {name=QLO model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -190 0 1 {name=l82 lab=vlo}
C {lab_pin.sym} 1180 -160 0 0 {name=l83 lab=vlo}
C {lab_pin.sym} 1220 -130 0 1 {name=l84 lab=gnd}
C {lab_pin.sym} 1220 -160 0 1 {name=l85 lab=gnd}
T {diode, sinks the charge of each falling base} 1240 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -160 0 0 {name=CLO model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -190 0 0 {name=l86 lab=vlo}
C {lab_pin.sym} 1400 -130 0 0 {name=l87 lab=gnd}
T {1.3 pF, holds vlo through an edge} 1420 -180 0 0 0.2 0.2 {}
