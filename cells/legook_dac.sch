v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=code4}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=code3}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=code2}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=code1}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=code0}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=i_trim}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=i_det}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vddl}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=nP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vcc}
T {8u/4u: large area for mirror match, Vsg keeps Q2 Vce under 1.5 V at ff_cold} -20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=nB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=nP}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vcc}
T {same as MP1} 220 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -630 0 1 {name=l9 lab=nB}
C {lab_pin.sym} -20 -600 0 0 {name=l10 lab=nB}
C {lab_pin.sym} 20 -570 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 20 -600 0 1 {name=l12 lab=gnd}
T {Nx=1, eight devices average the per-device area mismatch} -20 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 -600 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -630 0 1 {name=l13 lab=nB}
C {lab_pin.sym} 220 -600 0 0 {name=l14 lab=nB}
C {lab_pin.sym} 260 -570 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 260 -600 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 -600 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -630 0 1 {name=l17 lab=nB}
C {lab_pin.sym} 460 -600 0 0 {name=l18 lab=nB}
C {lab_pin.sym} 500 -570 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 500 -600 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 -600 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -630 0 1 {name=l21 lab=nB}
C {lab_pin.sym} 700 -600 0 0 {name=l22 lab=nB}
C {lab_pin.sym} 740 -570 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 740 -600 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 -600 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -630 0 1 {name=l25 lab=nB}
C {lab_pin.sym} 940 -600 0 0 {name=l26 lab=nB}
C {lab_pin.sym} 980 -570 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 980 -600 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 -600 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -630 0 1 {name=l29 lab=nB}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 lab=nB}
C {lab_pin.sym} 1220 -570 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1220 -600 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1440 -600 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -630 0 1 {name=l33 lab=nB}
C {lab_pin.sym} 1420 -600 0 0 {name=l34 lab=nB}
C {lab_pin.sym} 1460 -570 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 1460 -600 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1680 -600 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -630 0 1 {name=l37 lab=nB}
C {lab_pin.sym} 1660 -600 0 0 {name=l38 lab=nB}
C {lab_pin.sym} 1700 -570 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 1700 -600 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -430 0 1 {name=l41 lab=nP}
C {lab_pin.sym} -20 -400 0 0 {name=l42 lab=nB}
C {lab_pin.sym} 20 -370 0 1 {name=l43 lab=nE}
C {lab_pin.sym} 20 -400 0 1 {name=l44 lab=gnd}
T {Nx=8, emitter ratio 8 puts VT ln 8 across R1} -20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 -400 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 260 -430 0 1 {name=l45 lab=nP}
C {lab_pin.sym} 220 -400 0 0 {name=l46 lab=nB}
C {lab_pin.sym} 260 -370 0 1 {name=l47 lab=nE}
C {lab_pin.sym} 260 -400 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 480 -400 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 500 -430 0 1 {name=l49 lab=nP}
C {lab_pin.sym} 460 -400 0 0 {name=l50 lab=nB}
C {lab_pin.sym} 500 -370 0 1 {name=l51 lab=nE}
C {lab_pin.sym} 500 -400 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 -400 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 740 -430 0 1 {name=l53 lab=nP}
C {lab_pin.sym} 700 -400 0 0 {name=l54 lab=nB}
C {lab_pin.sym} 740 -370 0 1 {name=l55 lab=nE}
C {lab_pin.sym} 740 -400 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 960 -400 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 980 -430 0 1 {name=l57 lab=nP}
C {lab_pin.sym} 940 -400 0 0 {name=l58 lab=nB}
C {lab_pin.sym} 980 -370 0 1 {name=l59 lab=nE}
C {lab_pin.sym} 980 -400 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 -430 0 1 {name=l61 lab=nP}
C {lab_pin.sym} 1180 -400 0 0 {name=l62 lab=nB}
C {lab_pin.sym} 1220 -370 0 1 {name=l63 lab=nE}
C {lab_pin.sym} 1220 -400 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1440 -400 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1460 -430 0 1 {name=l65 lab=nP}
C {lab_pin.sym} 1420 -400 0 0 {name=l66 lab=nB}
C {lab_pin.sym} 1460 -370 0 1 {name=l67 lab=nE}
C {lab_pin.sym} 1460 -400 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1680 -400 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1700 -430 0 1 {name=l69 lab=nP}
C {lab_pin.sym} 1660 -400 0 0 {name=l70 lab=nB}
C {lab_pin.sym} 1700 -370 0 1 {name=l71 lab=nE}
C {lab_pin.sym} 1700 -400 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/rppd.sym} 2040 -400 0 0 {name=R1 w=1e-6 l=24.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -430 0 1 {name=l73 lab=nE}
C {lab_pin.sym} 2040 -370 0 1 {name=l74 lab=gnd}
T {6.4 kohm: 8.5 uA core current at 27 C} 2080 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP3_0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l75 lab=ncg}
C {lab_pin.sym} 460 0 0 0 {name=l76 lab=nP}
C {lab_pin.sym} 500 -30 0 1 {name=l77 lab=vcc}
C {lab_pin.sym} 500 0 0 1 {name=l78 lab=vcc}
T {one core current each into the bias stack} 460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP3_1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l79 lab=ncg}
C {lab_pin.sym} 700 0 0 0 {name=l80 lab=nP}
C {lab_pin.sym} 740 -30 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 740 0 0 1 {name=l82 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MCR l=0.5u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l83 lab=ncg}
C {lab_pin.sym} 1180 0 0 0 {name=l84 lab=ncg}
C {lab_pin.sym} 1220 30 0 1 {name=l85 lab=nN}
C {lab_pin.sym} 1220 0 0 1 {name=l86 lab=gnd}
T {cascode density, so ncg puts every sink drain at nN} 1180 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MD0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l87 lab=nN}
C {lab_pin.sym} 460 200 0 0 {name=l88 lab=nN}
C {lab_pin.sym} 500 230 0 1 {name=l89 lab=wr}
C {lab_pin.sym} 500 200 0 1 {name=l90 lab=gnd}
T {reference, eight units at one unit current each} 460 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l91 lab=nN}
C {lab_pin.sym} 700 200 0 0 {name=l92 lab=nN}
C {lab_pin.sym} 740 230 0 1 {name=l93 lab=wr}
C {lab_pin.sym} 740 200 0 1 {name=l94 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l95 lab=nN}
C {lab_pin.sym} 940 200 0 0 {name=l96 lab=nN}
C {lab_pin.sym} 980 230 0 1 {name=l97 lab=wr}
C {lab_pin.sym} 980 200 0 1 {name=l98 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MD3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l99 lab=nN}
C {lab_pin.sym} 1180 200 0 0 {name=l100 lab=nN}
C {lab_pin.sym} 1220 230 0 1 {name=l101 lab=wr}
C {lab_pin.sym} 1220 200 0 1 {name=l102 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MD4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l103 lab=nN}
C {lab_pin.sym} 1420 200 0 0 {name=l104 lab=nN}
C {lab_pin.sym} 1460 230 0 1 {name=l105 lab=wr}
C {lab_pin.sym} 1460 200 0 1 {name=l106 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MD5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l107 lab=nN}
C {lab_pin.sym} 1660 200 0 0 {name=l108 lab=nN}
C {lab_pin.sym} 1700 230 0 1 {name=l109 lab=wr}
C {lab_pin.sym} 1700 200 0 1 {name=l110 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MD6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 1 {name=l111 lab=nN}
C {lab_pin.sym} 1900 200 0 0 {name=l112 lab=nN}
C {lab_pin.sym} 1940 230 0 1 {name=l113 lab=wr}
C {lab_pin.sym} 1940 200 0 1 {name=l114 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MD7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 170 0 1 {name=l115 lab=nN}
C {lab_pin.sym} 2140 200 0 0 {name=l116 lab=nN}
C {lab_pin.sym} 2180 230 0 1 {name=l117 lab=wr}
C {lab_pin.sym} 2180 200 0 1 {name=l118 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MWR l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l119 lab=wr}
C {lab_pin.sym} 2380 200 0 0 {name=l120 lab=ncg}
C {lab_pin.sym} 2420 230 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 2420 200 0 1 {name=l122 lab=gnd}
T {replica of the bit switches, on from ncg so the reference needs no vddl} 2380 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MS1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l123 lab=nS}
C {lab_pin.sym} 2780 0 0 0 {name=l124 lab=nP}
C {lab_pin.sym} 2820 -30 0 1 {name=l125 lab=vcc}
C {lab_pin.sym} 2820 0 0 1 {name=l126 lab=vcc}
T {copies the core current} 2780 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 0 0 {name=MS2 l=50u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l127 lab=nS}
C {lab_pin.sym} 2780 200 0 0 {name=l128 lab=vcc}
C {lab_pin.sym} 2820 230 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 2820 200 0 1 {name=l130 lab=gnd}
T {weak pull-down, about 1 uA} 2780 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3040 200 0 0 {name=CS model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3040 170 0 1 {name=l131 lab=nS}
C {lab_pin.sym} 3040 230 0 1 {name=l132 lab=gnd}
T {0.1 pF holds nS low while vcc ramps, so injection starts early} 3080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 0 0 0 {name=MS3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 30 0 1 {name=l133 lab=nB}
C {lab_pin.sym} 3020 0 0 0 {name=l134 lab=nS}
C {lab_pin.sym} 3060 -30 0 1 {name=l135 lab=vcc}
C {lab_pin.sym} 3060 0 0 1 {name=l136 lab=vcc}
T {long L limits the injected base current} 3020 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MC0 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l137 lab=nsum}
C {lab_pin.sym} -20 500 0 0 {name=l138 lab=ncg}
C {lab_pin.sym} 20 530 0 1 {name=l139 lab=s0}
C {lab_pin.sym} 20 500 0 1 {name=l140 lab=gnd}
T {4u per unit, same density in every bit} -20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 500 0 0 {name=MW0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 470 0 1 {name=l141 lab=w0}
C {lab_pin.sym} 220 500 0 0 {name=l142 lab=code0}
C {lab_pin.sym} 260 530 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 260 500 0 1 {name=l144 lab=gnd}
T {switch at the foot, 2u per unit, under 1 mV drop} 220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 500 0 0 {name=MB0_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 470 0 1 {name=l145 lab=s0}
C {lab_pin.sym} 460 500 0 0 {name=l146 lab=nN}
C {lab_pin.sym} 500 530 0 1 {name=l147 lab=w0}
C {lab_pin.sym} 500 500 0 1 {name=l148 lab=gnd}
T {unit sink 2u/2u, separate devices for mismatch} 460 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MC1 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l149 lab=nsum}
C {lab_pin.sym} -20 700 0 0 {name=l150 lab=ncg}
C {lab_pin.sym} 20 730 0 1 {name=l151 lab=s1}
C {lab_pin.sym} 20 700 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 700 0 0 {name=MW1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=l153 lab=w1}
C {lab_pin.sym} 220 700 0 0 {name=l154 lab=code1}
C {lab_pin.sym} 260 730 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 260 700 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 0 0 {name=MB1_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l157 lab=s1}
C {lab_pin.sym} 460 700 0 0 {name=l158 lab=nN}
C {lab_pin.sym} 500 730 0 1 {name=l159 lab=w1}
C {lab_pin.sym} 500 700 0 1 {name=l160 lab=gnd}
T {unit sink 2u/2u, separate devices for mismatch} 460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=MB1_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l161 lab=s1}
C {lab_pin.sym} 700 700 0 0 {name=l162 lab=nN}
C {lab_pin.sym} 740 730 0 1 {name=l163 lab=w1}
C {lab_pin.sym} 740 700 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MC2 l=0.5u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l165 lab=nsum}
C {lab_pin.sym} -20 900 0 0 {name=l166 lab=ncg}
C {lab_pin.sym} 20 930 0 1 {name=l167 lab=s2}
C {lab_pin.sym} 20 900 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 900 0 0 {name=MW2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l169 lab=w2}
C {lab_pin.sym} 220 900 0 0 {name=l170 lab=code2}
C {lab_pin.sym} 260 930 0 1 {name=l171 lab=gnd}
C {lab_pin.sym} 260 900 0 1 {name=l172 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=MB2_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l173 lab=s2}
C {lab_pin.sym} 460 900 0 0 {name=l174 lab=nN}
C {lab_pin.sym} 500 930 0 1 {name=l175 lab=w2}
C {lab_pin.sym} 500 900 0 1 {name=l176 lab=gnd}
T {unit sink 2u/2u, separate devices for mismatch} 460 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=MB2_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l177 lab=s2}
C {lab_pin.sym} 700 900 0 0 {name=l178 lab=nN}
C {lab_pin.sym} 740 930 0 1 {name=l179 lab=w2}
C {lab_pin.sym} 740 900 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 900 0 0 {name=MB2_2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l181 lab=s2}
C {lab_pin.sym} 940 900 0 0 {name=l182 lab=nN}
C {lab_pin.sym} 980 930 0 1 {name=l183 lab=w2}
C {lab_pin.sym} 980 900 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MB2_3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l185 lab=s2}
C {lab_pin.sym} 1180 900 0 0 {name=l186 lab=nN}
C {lab_pin.sym} 1220 930 0 1 {name=l187 lab=w2}
C {lab_pin.sym} 1220 900 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MC3 l=0.5u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l189 lab=nsum}
C {lab_pin.sym} -20 1100 0 0 {name=l190 lab=ncg}
C {lab_pin.sym} 20 1130 0 1 {name=l191 lab=s3}
C {lab_pin.sym} 20 1100 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1100 0 0 {name=MW3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=l193 lab=w3}
C {lab_pin.sym} 220 1100 0 0 {name=l194 lab=code3}
C {lab_pin.sym} 260 1130 0 1 {name=l195 lab=gnd}
C {lab_pin.sym} 260 1100 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1100 0 0 {name=MB3_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l197 lab=s3}
C {lab_pin.sym} 460 1100 0 0 {name=l198 lab=nN}
C {lab_pin.sym} 500 1130 0 1 {name=l199 lab=w3}
C {lab_pin.sym} 500 1100 0 1 {name=l200 lab=gnd}
T {unit sink 2u/2u, separate devices for mismatch} 460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=MB3_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l201 lab=s3}
C {lab_pin.sym} 700 1100 0 0 {name=l202 lab=nN}
C {lab_pin.sym} 740 1130 0 1 {name=l203 lab=w3}
C {lab_pin.sym} 740 1100 0 1 {name=l204 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=MB3_2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l205 lab=s3}
C {lab_pin.sym} 940 1100 0 0 {name=l206 lab=nN}
C {lab_pin.sym} 980 1130 0 1 {name=l207 lab=w3}
C {lab_pin.sym} 980 1100 0 1 {name=l208 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MB3_3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l209 lab=s3}
C {lab_pin.sym} 1180 1100 0 0 {name=l210 lab=nN}
C {lab_pin.sym} 1220 1130 0 1 {name=l211 lab=w3}
C {lab_pin.sym} 1220 1100 0 1 {name=l212 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1100 0 0 {name=MB3_4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 1 {name=l213 lab=s3}
C {lab_pin.sym} 1420 1100 0 0 {name=l214 lab=nN}
C {lab_pin.sym} 1460 1130 0 1 {name=l215 lab=w3}
C {lab_pin.sym} 1460 1100 0 1 {name=l216 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=MB3_5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l217 lab=s3}
C {lab_pin.sym} 1660 1100 0 0 {name=l218 lab=nN}
C {lab_pin.sym} 1700 1130 0 1 {name=l219 lab=w3}
C {lab_pin.sym} 1700 1100 0 1 {name=l220 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=MB3_6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 1 {name=l221 lab=s3}
C {lab_pin.sym} 1900 1100 0 0 {name=l222 lab=nN}
C {lab_pin.sym} 1940 1130 0 1 {name=l223 lab=w3}
C {lab_pin.sym} 1940 1100 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1100 0 0 {name=MB3_7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1070 0 1 {name=l225 lab=s3}
C {lab_pin.sym} 2140 1100 0 0 {name=l226 lab=nN}
C {lab_pin.sym} 2180 1130 0 1 {name=l227 lab=w3}
C {lab_pin.sym} 2180 1100 0 1 {name=l228 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MC4 l=0.5u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l229 lab=nsum}
C {lab_pin.sym} -20 1300 0 0 {name=l230 lab=ncg}
C {lab_pin.sym} 20 1330 0 1 {name=l231 lab=s4}
C {lab_pin.sym} 20 1300 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1300 0 0 {name=MW4 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=l233 lab=w4}
C {lab_pin.sym} 220 1300 0 0 {name=l234 lab=code4}
C {lab_pin.sym} 260 1330 0 1 {name=l235 lab=gnd}
C {lab_pin.sym} 260 1300 0 1 {name=l236 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1300 0 0 {name=MB4_0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l237 lab=s4}
C {lab_pin.sym} 460 1300 0 0 {name=l238 lab=nN}
C {lab_pin.sym} 500 1330 0 1 {name=l239 lab=w4}
C {lab_pin.sym} 500 1300 0 1 {name=l240 lab=gnd}
T {unit sink 2u/2u, separate devices for mismatch} 460 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MB4_1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l241 lab=s4}
C {lab_pin.sym} 700 1300 0 0 {name=l242 lab=nN}
C {lab_pin.sym} 740 1330 0 1 {name=l243 lab=w4}
C {lab_pin.sym} 740 1300 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MB4_2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l245 lab=s4}
C {lab_pin.sym} 940 1300 0 0 {name=l246 lab=nN}
C {lab_pin.sym} 980 1330 0 1 {name=l247 lab=w4}
C {lab_pin.sym} 980 1300 0 1 {name=l248 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MB4_3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l249 lab=s4}
C {lab_pin.sym} 1180 1300 0 0 {name=l250 lab=nN}
C {lab_pin.sym} 1220 1330 0 1 {name=l251 lab=w4}
C {lab_pin.sym} 1220 1300 0 1 {name=l252 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MB4_4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l253 lab=s4}
C {lab_pin.sym} 1420 1300 0 0 {name=l254 lab=nN}
C {lab_pin.sym} 1460 1330 0 1 {name=l255 lab=w4}
C {lab_pin.sym} 1460 1300 0 1 {name=l256 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MB4_5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l257 lab=s4}
C {lab_pin.sym} 1660 1300 0 0 {name=l258 lab=nN}
C {lab_pin.sym} 1700 1330 0 1 {name=l259 lab=w4}
C {lab_pin.sym} 1700 1300 0 1 {name=l260 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1300 0 0 {name=MB4_6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1270 0 1 {name=l261 lab=s4}
C {lab_pin.sym} 1900 1300 0 0 {name=l262 lab=nN}
C {lab_pin.sym} 1940 1330 0 1 {name=l263 lab=w4}
C {lab_pin.sym} 1940 1300 0 1 {name=l264 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1300 0 0 {name=MB4_7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1270 0 1 {name=l265 lab=s4}
C {lab_pin.sym} 2140 1300 0 0 {name=l266 lab=nN}
C {lab_pin.sym} 2180 1330 0 1 {name=l267 lab=w4}
C {lab_pin.sym} 2180 1300 0 1 {name=l268 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MB4_8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l269 lab=s4}
C {lab_pin.sym} 2380 1300 0 0 {name=l270 lab=nN}
C {lab_pin.sym} 2420 1330 0 1 {name=l271 lab=w4}
C {lab_pin.sym} 2420 1300 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1300 0 0 {name=MB4_9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1270 0 1 {name=l273 lab=s4}
C {lab_pin.sym} 2620 1300 0 0 {name=l274 lab=nN}
C {lab_pin.sym} 2660 1330 0 1 {name=l275 lab=w4}
C {lab_pin.sym} 2660 1300 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1300 0 0 {name=MB4_10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1270 0 1 {name=l277 lab=s4}
C {lab_pin.sym} 2860 1300 0 0 {name=l278 lab=nN}
C {lab_pin.sym} 2900 1330 0 1 {name=l279 lab=w4}
C {lab_pin.sym} 2900 1300 0 1 {name=l280 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1300 0 0 {name=MB4_11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1270 0 1 {name=l281 lab=s4}
C {lab_pin.sym} 3100 1300 0 0 {name=l282 lab=nN}
C {lab_pin.sym} 3140 1330 0 1 {name=l283 lab=w4}
C {lab_pin.sym} 3140 1300 0 1 {name=l284 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1300 0 0 {name=MB4_12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1270 0 1 {name=l285 lab=s4}
C {lab_pin.sym} 3340 1300 0 0 {name=l286 lab=nN}
C {lab_pin.sym} 3380 1330 0 1 {name=l287 lab=w4}
C {lab_pin.sym} 3380 1300 0 1 {name=l288 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1300 0 0 {name=MB4_13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 1 {name=l289 lab=s4}
C {lab_pin.sym} 3580 1300 0 0 {name=l290 lab=nN}
C {lab_pin.sym} 3620 1330 0 1 {name=l291 lab=w4}
C {lab_pin.sym} 3620 1300 0 1 {name=l292 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 1300 0 0 {name=MB4_14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 1270 0 1 {name=l293 lab=s4}
C {lab_pin.sym} 3820 1300 0 0 {name=l294 lab=nN}
C {lab_pin.sym} 3860 1330 0 1 {name=l295 lab=w4}
C {lab_pin.sym} 3860 1300 0 1 {name=l296 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 1300 0 0 {name=MB4_15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 1270 0 1 {name=l297 lab=s4}
C {lab_pin.sym} 4060 1300 0 0 {name=l298 lab=nN}
C {lab_pin.sym} 4100 1330 0 1 {name=l299 lab=w4}
C {lab_pin.sym} 4100 1300 0 1 {name=l300 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MCO l=0.5u w=52u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l301 lab=nsum}
C {lab_pin.sym} -20 1500 0 0 {name=l302 lab=ncg}
C {lab_pin.sym} 20 1530 0 1 {name=l303 lab=soff}
C {lab_pin.sym} 20 1500 0 1 {name=l304 lab=gnd}
T {always on} -20 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1500 0 0 {name=MWO l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1470 0 1 {name=l305 lab=wo}
C {lab_pin.sym} 220 1500 0 0 {name=l306 lab=ncg}
C {lab_pin.sym} 260 1530 0 1 {name=l307 lab=gnd}
C {lab_pin.sym} 260 1500 0 1 {name=l308 lab=gnd}
T {replica switch} 220 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1500 0 0 {name=MO0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l309 lab=soff}
C {lab_pin.sym} 460 1500 0 0 {name=l310 lab=nN}
C {lab_pin.sym} 500 1530 0 1 {name=l311 lab=wo}
C {lab_pin.sym} 500 1500 0 1 {name=l312 lab=gnd}
T {13 units, 30 % of full scale} 460 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1500 0 0 {name=MO1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l313 lab=soff}
C {lab_pin.sym} 700 1500 0 0 {name=l314 lab=nN}
C {lab_pin.sym} 740 1530 0 1 {name=l315 lab=wo}
C {lab_pin.sym} 740 1500 0 1 {name=l316 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1500 0 0 {name=MO2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l317 lab=soff}
C {lab_pin.sym} 940 1500 0 0 {name=l318 lab=nN}
C {lab_pin.sym} 980 1530 0 1 {name=l319 lab=wo}
C {lab_pin.sym} 980 1500 0 1 {name=l320 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MO3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l321 lab=soff}
C {lab_pin.sym} 1180 1500 0 0 {name=l322 lab=nN}
C {lab_pin.sym} 1220 1530 0 1 {name=l323 lab=wo}
C {lab_pin.sym} 1220 1500 0 1 {name=l324 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1500 0 0 {name=MO4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l325 lab=soff}
C {lab_pin.sym} 1420 1500 0 0 {name=l326 lab=nN}
C {lab_pin.sym} 1460 1530 0 1 {name=l327 lab=wo}
C {lab_pin.sym} 1460 1500 0 1 {name=l328 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1500 0 0 {name=MO5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l329 lab=soff}
C {lab_pin.sym} 1660 1500 0 0 {name=l330 lab=nN}
C {lab_pin.sym} 1700 1530 0 1 {name=l331 lab=wo}
C {lab_pin.sym} 1700 1500 0 1 {name=l332 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1500 0 0 {name=MO6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1470 0 1 {name=l333 lab=soff}
C {lab_pin.sym} 1900 1500 0 0 {name=l334 lab=nN}
C {lab_pin.sym} 1940 1530 0 1 {name=l335 lab=wo}
C {lab_pin.sym} 1940 1500 0 1 {name=l336 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1500 0 0 {name=MO7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 1 {name=l337 lab=soff}
C {lab_pin.sym} 2140 1500 0 0 {name=l338 lab=nN}
C {lab_pin.sym} 2180 1530 0 1 {name=l339 lab=wo}
C {lab_pin.sym} 2180 1500 0 1 {name=l340 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MO8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l341 lab=soff}
C {lab_pin.sym} 2380 1500 0 0 {name=l342 lab=nN}
C {lab_pin.sym} 2420 1530 0 1 {name=l343 lab=wo}
C {lab_pin.sym} 2420 1500 0 1 {name=l344 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1500 0 0 {name=MO9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1470 0 1 {name=l345 lab=soff}
C {lab_pin.sym} 2620 1500 0 0 {name=l346 lab=nN}
C {lab_pin.sym} 2660 1530 0 1 {name=l347 lab=wo}
C {lab_pin.sym} 2660 1500 0 1 {name=l348 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1500 0 0 {name=MO10 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1470 0 1 {name=l349 lab=soff}
C {lab_pin.sym} 2860 1500 0 0 {name=l350 lab=nN}
C {lab_pin.sym} 2900 1530 0 1 {name=l351 lab=wo}
C {lab_pin.sym} 2900 1500 0 1 {name=l352 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1500 0 0 {name=MO11 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1470 0 1 {name=l353 lab=soff}
C {lab_pin.sym} 3100 1500 0 0 {name=l354 lab=nN}
C {lab_pin.sym} 3140 1530 0 1 {name=l355 lab=wo}
C {lab_pin.sym} 3140 1500 0 1 {name=l356 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1500 0 0 {name=MO12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1470 0 1 {name=l357 lab=soff}
C {lab_pin.sym} 3340 1500 0 0 {name=l358 lab=nN}
C {lab_pin.sym} 3380 1530 0 1 {name=l359 lab=wo}
C {lab_pin.sym} 3380 1500 0 1 {name=l360 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MCD l=0.5u w=76u ng=19 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l361 lab=i_det}
C {lab_pin.sym} -20 1700 0 0 {name=l362 lab=ncg}
C {lab_pin.sym} 20 1730 0 1 {name=l363 lab=sdet}
C {lab_pin.sym} 20 1700 0 1 {name=l364 lab=gnd}
T {keeps sdet at nN} -20 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1700 0 0 {name=MWD l=0.13u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1670 0 1 {name=l365 lab=wd}
C {lab_pin.sym} 220 1700 0 0 {name=l366 lab=ncg}
C {lab_pin.sym} 260 1730 0 1 {name=l367 lab=gnd}
C {lab_pin.sym} 260 1700 0 1 {name=l368 lab=gnd}
T {replica switch} 220 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1700 0 0 {name=MDET l=2u w=38u ng=19 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=l369 lab=sdet}
C {lab_pin.sym} 460 1700 0 0 {name=l370 lab=nN}
C {lab_pin.sym} 500 1730 0 1 {name=l371 lab=wd}
C {lab_pin.sym} 500 1700 0 1 {name=l372 lab=gnd}
T {19 unit fingers, 40 uA} 460 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MPD l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l373 lab=nsum}
C {lab_pin.sym} -20 1900 0 0 {name=l374 lab=nsum}
C {lab_pin.sym} 20 1870 0 1 {name=l375 lab=vcc}
C {lab_pin.sym} 20 1900 0 1 {name=l376 lab=vcc}
T {mirror input, ratio 1 to 8} -20 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1900 0 0 {name=MPO0 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1930 0 1 {name=l377 lab=i_trim}
C {lab_pin.sym} 220 1900 0 0 {name=l378 lab=nsum}
C {lab_pin.sym} 260 1870 0 1 {name=l379 lab=vcc}
C {lab_pin.sym} 260 1900 0 1 {name=l380 lab=vcc}
T {40u/1u: saturated with 0.45 V at ss_cold} 220 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1900 0 0 {name=MPO1 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1930 0 1 {name=l381 lab=i_trim}
C {lab_pin.sym} 460 1900 0 0 {name=l382 lab=nsum}
C {lab_pin.sym} 500 1870 0 1 {name=l383 lab=vcc}
C {lab_pin.sym} 500 1900 0 1 {name=l384 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1900 0 0 {name=MPO2 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1930 0 1 {name=l385 lab=i_trim}
C {lab_pin.sym} 700 1900 0 0 {name=l386 lab=nsum}
C {lab_pin.sym} 740 1870 0 1 {name=l387 lab=vcc}
C {lab_pin.sym} 740 1900 0 1 {name=l388 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1900 0 0 {name=MPO3 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 1 {name=l389 lab=i_trim}
C {lab_pin.sym} 940 1900 0 0 {name=l390 lab=nsum}
C {lab_pin.sym} 980 1870 0 1 {name=l391 lab=vcc}
C {lab_pin.sym} 980 1900 0 1 {name=l392 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1900 0 0 {name=MPO4 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1930 0 1 {name=l393 lab=i_trim}
C {lab_pin.sym} 1180 1900 0 0 {name=l394 lab=nsum}
C {lab_pin.sym} 1220 1870 0 1 {name=l395 lab=vcc}
C {lab_pin.sym} 1220 1900 0 1 {name=l396 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1900 0 0 {name=MPO5 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1930 0 1 {name=l397 lab=i_trim}
C {lab_pin.sym} 1420 1900 0 0 {name=l398 lab=nsum}
C {lab_pin.sym} 1460 1870 0 1 {name=l399 lab=vcc}
C {lab_pin.sym} 1460 1900 0 1 {name=l400 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1900 0 0 {name=MPO6 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1930 0 1 {name=l401 lab=i_trim}
C {lab_pin.sym} 1660 1900 0 0 {name=l402 lab=nsum}
C {lab_pin.sym} 1700 1870 0 1 {name=l403 lab=vcc}
C {lab_pin.sym} 1700 1900 0 1 {name=l404 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1900 0 0 {name=MPO7 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1930 0 1 {name=l405 lab=i_trim}
C {lab_pin.sym} 1900 1900 0 0 {name=l406 lab=nsum}
C {lab_pin.sym} 1940 1870 0 1 {name=l407 lab=vcc}
C {lab_pin.sym} 1940 1900 0 1 {name=l408 lab=vcc}
C {capa.sym} 0 2100 0 0 {name=CW1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2070 0 1 {name=l409 lab=nN}
C {lab_pin.sym} 0 2130 0 1 {name=l410 lab=gnd}
T {wire estimate} 40 2050 0 0 0.2 0.2 {}
C {capa.sym} 240 2100 0 0 {name=CW2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 2070 0 1 {name=l411 lab=nsum}
C {lab_pin.sym} 240 2130 0 1 {name=l412 lab=gnd}
T {wire estimate} 280 2050 0 0 0.2 0.2 {}
