v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -400 -300 0 0 {name=p1 lab=data}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=sw_n}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=gnd}
T {INPUT BUFFER} -100 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIN1 w=2e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=data}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=din}
T {about 230 ohm} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RIN2 w=0.5e-6 l=8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=l3 lab=din}
C {lab_pin.sym} 700 30 0 1 {name=l4 lab=gnd}
T {about 4 kOhm: the gate sees 0.95 of data, so inv1 may dip below ground} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPI1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l5 lab=vddl}
C {lab_pin.sym} 1380 0 0 1 {name=l6 lab=din}
C {lab_pin.sym} 1420 30 0 1 {name=l7 lab=inv1}
C {lab_pin.sym} 1420 0 0 1 {name=l8 lab=vddl}
T {small, so data sees under 10 fF} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l9 lab=inv1}
C {lab_pin.sym} 2080 0 0 1 {name=l10 lab=din}
C {lab_pin.sym} 2120 30 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 2120 0 0 1 {name=l12 lab=gnd}
T {P/N 2 through the chain} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPI2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=vddl}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=inv1}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=inv2}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=vddl}
T {fanout 2.5} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MNI2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l17 lab=inv2}
C {lab_pin.sym} 680 160 0 1 {name=l18 lab=inv1}
C {lab_pin.sym} 720 190 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 720 160 0 1 {name=l20 lab=gnd}
T {half of MPI2} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MPI3 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l21 lab=vddl}
C {lab_pin.sym} 1380 160 0 1 {name=l22 lab=inv2}
C {lab_pin.sym} 1420 190 0 1 {name=l23 lab=inv3}
C {lab_pin.sym} 1420 160 0 1 {name=l24 lab=vddl}
T {fanout 3.2} 1460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MNI3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l25 lab=inv3}
C {lab_pin.sym} 2080 160 0 1 {name=l26 lab=inv2}
C {lab_pin.sym} 2120 190 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 2120 160 0 1 {name=l28 lab=gnd}
T {drives both source-driver branches} 2160 140 0 0 0.2 0.2 {}
T {CASCODE SOURCE DRIVERS} -100 600 0 0 0.4 0.4 {}
T {The off branch has one stage more than the on branch. Its later edge delays the OFF edge by about one lv stage, which balances the extra lift step of the ON edge.} -100 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPON l=0.13u w=54u ng=27 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l29 lab=vddl}
C {lab_pin.sym} -20 760 0 1 {name=l30 lab=inv3}
C {lab_pin.sym} 20 790 0 1 {name=l31 lab=on_drv}
C {lab_pin.sym} 20 760 0 1 {name=l32 lab=vddl}
T {fanout 3} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 760 0 0 {name=MNON l=0.13u w=27u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l33 lab=on_drv}
C {lab_pin.sym} 680 760 0 1 {name=l34 lab=inv3}
C {lab_pin.sym} 720 790 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 720 760 0 1 {name=l36 lab=gnd}
T {half of MPON} 760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=MPSB l=0.13u w=90u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l37 lab=vddl}
C {lab_pin.sym} 1380 760 0 1 {name=l38 lab=on_drv}
C {lab_pin.sym} 1420 790 0 1 {name=l39 lab=on_src}
C {lab_pin.sym} 1420 760 0 1 {name=l40 lab=vddl}
T {lifts on_src, which turns MNB off} 1460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 760 0 0 {name=MNSB l=0.13u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l41 lab=on_src}
C {lab_pin.sym} 2080 760 0 1 {name=l42 lab=on_drv}
C {lab_pin.sym} 2120 790 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 2120 760 0 1 {name=l44 lab=gnd}
T {sinks the MNB current that pulls lift_b down} 2160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=MPOF1 l=0.13u w=42u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l45 lab=vddl}
C {lab_pin.sym} -20 920 0 1 {name=l46 lab=inv3}
C {lab_pin.sym} 20 950 0 1 {name=l47 lab=off_pre}
C {lab_pin.sym} 20 920 0 1 {name=l48 lab=vddl}
T {extra stage of the off branch} 60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=MNOF1 l=0.13u w=21u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 890 0 1 {name=l49 lab=off_pre}
C {lab_pin.sym} 680 920 0 1 {name=l50 lab=inv3}
C {lab_pin.sym} 720 950 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 720 920 0 1 {name=l52 lab=gnd}
T {half of MPOF1} 760 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 920 0 0 {name=MPOF2 l=0.13u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l53 lab=vddl}
C {lab_pin.sym} 1380 920 0 1 {name=l54 lab=off_pre}
C {lab_pin.sym} 1420 950 0 1 {name=l55 lab=off_drv}
C {lab_pin.sym} 1420 920 0 1 {name=l56 lab=vddl}
T {fanout 3} 1460 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 920 0 0 {name=MNOF2 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 890 0 1 {name=l57 lab=off_drv}
C {lab_pin.sym} 2080 920 0 1 {name=l58 lab=off_pre}
C {lab_pin.sym} 2120 950 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 2120 920 0 1 {name=l60 lab=gnd}
T {half of MPOF2} 2160 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPSA l=0.13u w=400u ng=200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l61 lab=vddl}
C {lab_pin.sym} -20 1080 0 1 {name=l62 lab=off_drv}
C {lab_pin.sym} 20 1110 0 1 {name=l63 lab=off_src}
C {lab_pin.sym} 20 1080 0 1 {name=l64 lab=vddl}
T {fast release of drive at the ON edge} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=MNSA l=0.13u w=180u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1050 0 1 {name=l65 lab=off_src}
C {lab_pin.sym} 680 1080 0 1 {name=l66 lab=off_drv}
C {lab_pin.sym} 720 1110 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 720 1080 0 1 {name=l68 lab=gnd}
T {sinks the MNA current that pulls drive down} 760 1060 0 0 0.2 0.2 {}
T {LEVEL SHIFT} -100 1520 0 0 0.4 0.4 {}
T {The cascode sources are driven by lv inverters, so no lv device sees the vcc swing.} -100 1560 0 0 0.25 0.25 {}
T {lift_b is pulled low only while drive_b is high: the ON edge ends its own pulse, so MPG is off again before the next OFF edge.} -100 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1720 0 0 {name=MNA l=0.45u w=300u ng=150 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l69 lab=drive}
C {lab_pin.sym} -20 1720 0 1 {name=l70 lab=vcas}
C {lab_pin.sym} 20 1750 0 1 {name=l71 lab=off_src}
C {lab_pin.sym} 20 1720 0 1 {name=l72 lab=gnd}
T {its pull on drive sets the OFF delay} 60 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1720 0 0 {name=MNB l=0.45u w=240u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1690 0 1 {name=l73 lab=lift_mid}
C {lab_pin.sym} 680 1720 0 1 {name=l74 lab=vcas}
C {lab_pin.sym} 720 1750 0 1 {name=l75 lab=on_src}
C {lab_pin.sym} 720 1720 0 1 {name=l76 lab=gnd}
T {pulls lift_b down at the ON edge} 760 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1720 0 0 {name=MNX l=0.45u w=200u ng=100 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1690 0 1 {name=l77 lab=lift_b}
C {lab_pin.sym} 1380 1720 0 1 {name=l78 lab=drive_b}
C {lab_pin.sym} 1420 1750 0 1 {name=l79 lab=lift_mid}
C {lab_pin.sym} 1420 1720 0 1 {name=l80 lab=gnd}
T {ends the lift pulse once drive is high} 1460 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1720 0 0 {name=MPG l=0.4u w=450u ng=225 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1690 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 2080 1720 0 1 {name=l82 lab=lift_b}
C {lab_pin.sym} 2120 1750 0 1 {name=l83 lab=drive}
C {lab_pin.sym} 2120 1720 0 1 {name=l84 lab=vcc}
T {lifts drive and the output gates it carries} 2160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1880 0 0 {name=MPR l=0.4u w=180u ng=90 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l85 lab=vcc}
C {lab_pin.sym} -20 1880 0 1 {name=l86 lab=drive_b}
C {lab_pin.sym} 20 1910 0 1 {name=l87 lab=lift_b}
C {lab_pin.sym} 20 1880 0 1 {name=l88 lab=vcc}
T {restores lift_b within 210 ps at ss_hot, before a lone bit ends} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1880 0 0 {name=MPRK l=0.4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1850 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 680 1880 0 1 {name=l90 lab=drive}
C {lab_pin.sym} 720 1910 0 1 {name=l91 lab=lift_b}
C {lab_pin.sym} 720 1880 0 1 {name=l92 lab=vcc}
T {keeps lift_b high in long OFF runs} 760 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1880 0 0 {name=MPK l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 1 {name=l93 lab=vcc}
C {lab_pin.sym} 1380 1880 0 1 {name=l94 lab=drive_b}
C {lab_pin.sym} 1420 1910 0 1 {name=l95 lab=drive}
C {lab_pin.sym} 1420 1880 0 1 {name=l96 lab=vcc}
T {keeps drive high in long ON runs} 1460 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1880 0 0 {name=MPDB l=0.4u w=120u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1850 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 2080 1880 0 1 {name=l98 lab=drive}
C {lab_pin.sym} 2120 1910 0 1 {name=l99 lab=drive_b}
C {lab_pin.sym} 2120 1880 0 1 {name=l100 lab=vcc}
T {drive_b gates MNX, MPR and MPK} 2160 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2040 0 0 {name=MNDB l=0.45u w=90u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l101 lab=drive_b}
C {lab_pin.sym} -20 2040 0 1 {name=l102 lab=drive}
C {lab_pin.sym} 20 2070 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 20 2040 0 1 {name=l104 lab=gnd}
T {falls fast, to end the lift pulse early} 60 2020 0 0 0.2 0.2 {}
T {OUTPUT} -100 2480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MPO l=0.4u w=400u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l105 lab=vcc}
C {lab_pin.sym} -20 2600 0 1 {name=l106 lab=drive}
C {lab_pin.sym} 20 2630 0 1 {name=l107 lab=sw_n}
C {lab_pin.sym} 20 2600 0 1 {name=l108 lab=vcc}
T {drives four cell inverters and wire, about 1.1 pF} 60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2600 0 0 {name=MNO l=0.45u w=240u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2570 0 1 {name=l109 lab=sw_n}
C {lab_pin.sym} 680 2600 0 1 {name=l110 lab=drive}
C {lab_pin.sym} 720 2630 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 720 2600 0 1 {name=l112 lab=gnd}
T {P/N 1.7: the ON edge leads by about 15 ps, which the cell inverters take back} 760 2580 0 0 0.2 0.2 {}
C {capa.sym} 1400 2600 0 0 {name=CWSW m=1 value=84f}
C {lab_pin.sym} 1400 2570 0 1 {name=l113 lab=sw_n}
C {lab_pin.sym} 1400 2630 0 1 {name=l114 lab=gnd}
T {wire estimate, 100 um trunk and four 80 um branches} 1460 2580 0 0 0.2 0.2 {}
C {capa.sym} 2100 2600 0 0 {name=CWDR m=1 value=10f}
C {lab_pin.sym} 2100 2570 0 1 {name=l115 lab=drive}
C {lab_pin.sym} 2100 2630 0 1 {name=l116 lab=gnd}
T {wire estimate} 2160 2580 0 0 0.2 0.2 {}
T {CASCODE BIAS} -100 3040 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3160 0 0 {name=RB w=0.5e-6 l=20e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3130 0 1 {name=l117 lab=vcc}
C {lab_pin.sym} 0 3190 0 1 {name=l118 lab=vcas}
T {about 10 kOhm, 70 uA from vcc} 60 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3160 0 0 {name=MND1 l=0.45u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3130 0 1 {name=l119 lab=vcas}
C {lab_pin.sym} 680 3160 0 1 {name=l120 lab=vcas}
C {lab_pin.sym} 720 3190 0 1 {name=l121 lab=vmid}
C {lab_pin.sym} 720 3160 0 1 {name=l122 lab=gnd}
T {two gate-source drops set vcas near 1.75 V} 760 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3160 0 0 {name=MND2 l=0.45u w=10u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3130 0 1 {name=l123 lab=vmid}
C {lab_pin.sym} 1380 3160 0 1 {name=l124 lab=vmid}
C {lab_pin.sym} 1420 3190 0 1 {name=l125 lab=gnd}
C {lab_pin.sym} 1420 3160 0 1 {name=l126 lab=gnd}
T {cascodes stay off with their sources at vddl} 1460 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3160 0 0 {name=CB1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3130 0 1 {name=l127 lab=vcas}
C {lab_pin.sym} 2100 3190 0 1 {name=l128 lab=gnd}
T {2.4 pF} 2160 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3320 0 0 {name=CB2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3290 0 1 {name=l129 lab=vcas}
C {lab_pin.sym} 0 3350 0 1 {name=l130 lab=gnd}
T {4.8 pF in all hold vcas against the cascode gate charge} 60 3300 0 0 0.2 0.2 {}
