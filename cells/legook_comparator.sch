v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=rep}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=det}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=thp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=thn}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=clk}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=out}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vddl}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=gnd}
T {STRONGARM COMPARATOR WITH SWITCHED-CAPACITOR THRESHOLD} -400 -480 0 0 0.4 0.4 {}
T {SAMPLING NETWORK} -400 -300 0 0 0.3 0.3 {}
T {clk low: top plates on thp and thn, gates on thn; clk high: top plates on rep and det, gates float} -400 -270 0 0 0.2 0.2 {}
T {gate_p - gate_n = k((rep - det) - (thp - thn)), and the pair common mode follows the detector, not thp and thn} -400 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l1 lab=top_p}
C {lab_pin.sym} -420 -100 0 0 {name=l2 lab=sample}
C {lab_pin.sym} -380 -70 0 1 {name=l3 lab=thp}
C {lab_pin.sym} -380 -100 0 1 {name=l4 lab=gnd}
T {transmission gates: the threshold and detector levels span 0.1 to 1 V} -340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l5 lab=thp}
C {lab_pin.sym} -420 0 0 0 {name=l6 lab=sample_b}
C {lab_pin.sym} -380 30 0 1 {name=l7 lab=top_p}
C {lab_pin.sym} -380 0 0 1 {name=l8 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l9 lab=top_n}
C {lab_pin.sym} -420 100 0 0 {name=l10 lab=sample}
C {lab_pin.sym} -380 130 0 1 {name=l11 lab=thn}
C {lab_pin.sym} -380 100 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l13 lab=thn}
C {lab_pin.sym} -420 200 0 0 {name=l14 lab=sample_b}
C {lab_pin.sym} -380 230 0 1 {name=l15 lab=top_n}
C {lab_pin.sym} -380 200 0 1 {name=l16 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MS5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=top_p}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=compare}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=rep}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=gnd}
T {2 um: settles the top plate within 0.3 ns of the compare edge} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=rep}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=compare_b}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=top_p}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=top_n}
C {lab_pin.sym} -20 100 0 0 {name=l26 lab=compare}
C {lab_pin.sym} 20 130 0 1 {name=l27 lab=det}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MS8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=det}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=compare_b}
C {lab_pin.sym} 20 230 0 1 {name=l31 lab=top_n}
C {lab_pin.sym} 20 200 0 1 {name=l32 lab=rail}
C {sg13g2_pr/cap_cmim.sym} 400 -50 0 0 {name=CS1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l33 lab=top_p}
C {lab_pin.sym} 400 -20 0 0 {name=l34 lab=gate_p}
T {380 fF against about 50 fF at the gate: k near 0.9} 430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CS2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l35 lab=top_n}
C {lab_pin.sym} 400 180 0 0 {name=l36 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MS9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l37 lab=gate_p}
C {lab_pin.sym} 780 -100 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 820 -70 0 1 {name=l39 lab=thn_reset}
C {lab_pin.sym} 820 -100 0 1 {name=l40 lab=gnd}
T {small: the charge it leaves on the gate is common to both sides} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS10 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=thn_reset}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=reset_b}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=gate_p}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MS11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l45 lab=gate_n}
C {lab_pin.sym} 780 100 0 0 {name=l46 lab=reset}
C {lab_pin.sym} 820 130 0 1 {name=l47 lab=thn_reset}
C {lab_pin.sym} 820 100 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MS12 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=thn_reset}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=reset_b}
C {lab_pin.sym} 820 230 0 1 {name=l51 lab=gate_n}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=rail}
T {both gates reset to a filtered copy of thn; the reset opens first (bottom-plate sampling)} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RT1 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l53 lab=thn}
C {lab_pin.sym} 1100 330 0 0 {name=l54 lab=thn_reset}
T {10 kOhm and 1 pF keep the reset charge off thn, which also holds the top plate of CS2} 1130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CT1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l55 lab=thn_reset}
C {lab_pin.sym} 1300 330 0 0 {name=l56 lab=gnd}
C {capa.sym} 1200 -50 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 1200 -80 0 0 {name=l57 lab=top_p}
C {lab_pin.sym} 1200 -20 0 0 {name=l58 lab=gnd}
T {wire estimate} 1220 -60 0 0 0.2 0.2 {}
C {capa.sym} 1200 150 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 1200 120 0 0 {name=l59 lab=top_n}
C {lab_pin.sym} 1200 180 0 0 {name=l60 lab=gnd}
T {wire estimate} 1220 140 0 0 0.2 0.2 {}
C {capa.sym} 1400 -50 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1400 -80 0 0 {name=l61 lab=gate_p}
C {lab_pin.sym} 1400 -20 0 0 {name=l62 lab=gnd}
T {wire estimate} 1420 -60 0 0 0.2 0.2 {}
C {capa.sym} 1400 150 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1400 120 0 0 {name=l63 lab=gate_n}
C {lab_pin.sym} 1400 180 0 0 {name=l64 lab=gnd}
T {wire estimate} 1420 140 0 0 0.2 0.2 {}
T {PREAMPLIFIER} -400 400 0 0 0.3 0.3 {}
T {keeps the floating gates away from the latch: their channel charge stays put when the latch fires} -400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l65 lab=pre_p}
C {lab_pin.sym} -420 600 0 0 {name=l66 lab=gate_p}
C {lab_pin.sym} -380 630 0 1 {name=l67 lab=source}
C {lab_pin.sym} -380 600 0 1 {name=l68 lab=gnd}
T {input pair: 8 um2 a side for 2 mV sigma of Vth difference} -340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 700 0 0 {name=MA1B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 1 {name=l69 lab=pre_p}
C {lab_pin.sym} -420 700 0 0 {name=l70 lab=gate_p}
C {lab_pin.sym} -380 730 0 1 {name=l71 lab=source}
C {lab_pin.sym} -380 700 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=pre_n}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=gate_n}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=source}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MA2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l77 lab=pre_n}
C {lab_pin.sym} -20 700 0 0 {name=l78 lab=gate_n}
C {lab_pin.sym} 20 730 0 1 {name=l79 lab=source}
C {lab_pin.sym} 20 700 0 1 {name=l80 lab=gnd}
T {two 4 um instances a side, interdigitated} -400 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 550 0 0 {name=RA1 w=0.5e-6 l=23e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 520 0 0 {name=l81 lab=rail}
C {lab_pin.sym} 400 580 0 0 {name=l82 lab=pre_p}
T {12 kOhm loads: gain about 5 and 0.3 ns to settle} 430 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 550 0 0 {name=RA2 w=0.5e-6 l=23e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 520 0 0 {name=l83 lab=rail}
C {lab_pin.sym} 600 580 0 0 {name=l84 lab=pre_n}
C {sg13g2_pr/rppd.sym} 400 750 0 0 {name=RA3 w=0.5e-6 l=6.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 720 0 0 {name=l85 lab=source}
C {lab_pin.sym} 400 780 0 0 {name=l86 lab=gnd}
T {tail resistor: the gate common mode and Vth both follow temperature} 430 740 0 0 0.2 0.2 {}
T {STRONGARM LATCH} -400 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1270 0 1 {name=l87 lab=drain_p}
C {lab_pin.sym} -420 1300 0 0 {name=l88 lab=pre_n}
C {lab_pin.sym} -380 1330 0 1 {name=l89 lab=tail}
C {lab_pin.sym} -380 1300 0 1 {name=l90 lab=gnd}
T {pair offset divides by the preamplifier gain} -340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l91 lab=drain_n}
C {lab_pin.sym} -20 1300 0 0 {name=l92 lab=pre_p}
C {lab_pin.sym} 20 1330 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 20 1300 0 1 {name=l94 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1150 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1120 0 1 {name=l95 lab=latch_p}
C {lab_pin.sym} -420 1150 0 0 {name=l96 lab=latch_n}
C {lab_pin.sym} -380 1180 0 1 {name=l97 lab=drain_p}
C {lab_pin.sym} -380 1150 0 1 {name=l98 lab=gnd}
T {latch pairs: short for fast regeneration} -340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=M4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l99 lab=latch_n}
C {lab_pin.sym} -20 1150 0 0 {name=l100 lab=latch_p}
C {lab_pin.sym} 20 1180 0 1 {name=l101 lab=drain_n}
C {lab_pin.sym} 20 1150 0 1 {name=l102 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1020 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 990 0 1 {name=l103 lab=rail}
C {lab_pin.sym} -420 1020 0 0 {name=l104 lab=latch_n}
C {lab_pin.sym} -380 1050 0 1 {name=l105 lab=latch_p}
C {lab_pin.sym} -380 1020 0 1 {name=l106 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l107 lab=rail}
C {lab_pin.sym} -20 1020 0 0 {name=l108 lab=latch_p}
C {lab_pin.sym} 20 1050 0 1 {name=l109 lab=latch_n}
C {lab_pin.sym} 20 1020 0 1 {name=l110 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1450 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1420 0 1 {name=l111 lab=tail}
C {lab_pin.sym} -220 1450 0 0 {name=l112 lab=fire}
C {lab_pin.sym} -180 1480 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} -180 1450 0 1 {name=l114 lab=gnd}
T {tail switch} -140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l115 lab=rail}
C {lab_pin.sym} 380 1020 0 0 {name=l116 lab=fire}
C {lab_pin.sym} 420 1050 0 1 {name=l117 lab=latch_p}
C {lab_pin.sym} 420 1020 0 1 {name=l118 lab=rail}
T {precharge while fire is low} 460 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1140 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1110 0 1 {name=l119 lab=rail}
C {lab_pin.sym} 380 1140 0 0 {name=l120 lab=fire}
C {lab_pin.sym} 420 1170 0 1 {name=l121 lab=latch_n}
C {lab_pin.sym} 420 1140 0 1 {name=l122 lab=rail}
C {capa.sym} 800 1100 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 800 1070 0 0 {name=l123 lab=latch_p}
C {lab_pin.sym} 800 1130 0 0 {name=l124 lab=gnd}
T {wire estimate} 820 1090 0 0 0.2 0.2 {}
C {capa.sym} 800 1250 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 800 1220 0 0 {name=l125 lab=latch_n}
C {lab_pin.sym} 800 1280 0 0 {name=l126 lab=gnd}
T {wire estimate} 820 1240 0 0 0.2 0.2 {}
C {capa.sym} 800 1400 0 0 {name=CW7 m=1 value=4f}
C {lab_pin.sym} 800 1370 0 0 {name=l127 lab=fire}
C {lab_pin.sym} 800 1430 0 0 {name=l128 lab=gnd}
T {wire estimate} 820 1390 0 0 0.2 0.2 {}
T {DECISION HOLD} -400 1600 0 0 0.3 0.3 {}
T {set-reset latch: out follows a new decision and holds it through the precharge} -400 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1700 0 0 {name=MPH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1670 0 1 {name=l129 lab=rail}
C {lab_pin.sym} -420 1700 0 0 {name=l130 lab=latch_p}
C {lab_pin.sym} -380 1730 0 1 {name=l131 lab=clear}
C {lab_pin.sym} -380 1700 0 1 {name=l132 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1800 0 0 {name=MNH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1770 0 1 {name=l133 lab=clear}
C {lab_pin.sym} -420 1800 0 0 {name=l134 lab=latch_p}
C {lab_pin.sym} -380 1830 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} -380 1800 0 1 {name=l136 lab=gnd}
T {equal loads on both latch nodes} -340 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MPH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l137 lab=rail}
C {lab_pin.sym} -20 1700 0 0 {name=l138 lab=latch_n}
C {lab_pin.sym} 20 1730 0 1 {name=l139 lab=set}
C {lab_pin.sym} 20 1700 0 1 {name=l140 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l141 lab=set}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=latch_n}
C {lab_pin.sym} 20 1830 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 20 1800 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l145 lab=hold_b}
C {lab_pin.sym} 380 1700 0 0 {name=l146 lab=set}
C {lab_pin.sym} 420 1730 0 1 {name=l147 lab=gnd}
C {lab_pin.sym} 420 1700 0 1 {name=l148 lab=gnd}
T {set and clear overpower the weak keeper; no stacked devices, so no floating node} 460 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MH4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l149 lab=hold}
C {lab_pin.sym} 780 1700 0 0 {name=l150 lab=clear}
C {lab_pin.sym} 820 1730 0 1 {name=l151 lab=gnd}
C {lab_pin.sym} 820 1700 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1850 0 0 {name=MPH5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1820 0 1 {name=l153 lab=rail}
C {lab_pin.sym} 380 1850 0 0 {name=l154 lab=hold_b}
C {lab_pin.sym} 420 1880 0 1 {name=l155 lab=hold}
C {lab_pin.sym} 420 1850 0 1 {name=l156 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1950 0 0 {name=MNH5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1920 0 1 {name=l157 lab=hold}
C {lab_pin.sym} 380 1950 0 0 {name=l158 lab=hold_b}
C {lab_pin.sym} 420 1980 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 420 1950 0 1 {name=l160 lab=gnd}
T {keeper} 460 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1850 0 0 {name=MPH6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1820 0 1 {name=l161 lab=rail}
C {lab_pin.sym} 780 1850 0 0 {name=l162 lab=hold}
C {lab_pin.sym} 820 1880 0 1 {name=l163 lab=hold_b}
C {lab_pin.sym} 820 1850 0 1 {name=l164 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1950 0 0 {name=MNH6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1920 0 1 {name=l165 lab=hold_b}
C {lab_pin.sym} 780 1950 0 0 {name=l166 lab=hold}
C {lab_pin.sym} 820 1980 0 1 {name=l167 lab=gnd}
C {lab_pin.sym} 820 1950 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=MPH7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l169 lab=rail}
C {lab_pin.sym} 1180 1700 0 0 {name=l170 lab=hold_b}
C {lab_pin.sym} 1220 1730 0 1 {name=l171 lab=out}
C {lab_pin.sym} 1220 1700 0 1 {name=l172 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNH7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l173 lab=out}
C {lab_pin.sym} 1180 1800 0 0 {name=l174 lab=hold_b}
C {lab_pin.sym} 1220 1830 0 1 {name=l175 lab=gnd}
C {lab_pin.sym} 1220 1800 0 1 {name=l176 lab=gnd}
T {drives the SAR input and its wire} 1260 1790 0 0 0.2 0.2 {}
T {CLOCK PHASES} -400 2200 0 0 0.3 0.3 {}
T {LOCAL RAIL} 1700 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1700 550 0 0 {name=RR1 w=1e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 520 0 0 {name=l177 lab=vddl}
C {lab_pin.sym} 1700 580 0 0 {name=l178 lab=rail}
T {the logic runs 50 mV or more under vddl at 1.32 V, so switching overshoot stays inside the lv limit} 1730 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 550 0 0 {name=MR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 520 0 1 {name=l179 lab=rail}
C {lab_pin.sym} 1880 550 0 0 {name=l180 lab=rail}
C {lab_pin.sym} 1920 580 0 1 {name=l181 lab=bleed}
C {lab_pin.sym} 1920 550 0 1 {name=l182 lab=gnd}
T {diode bleed: about 90 uA at 1.32 V and fast-cold, a few uA at 1.08 V, so the drop is there only where it is needed} 1960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 650 0 0 {name=MR2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l183 lab=bleed}
C {lab_pin.sym} 1880 650 0 0 {name=l184 lab=bleed}
C {lab_pin.sym} 1920 680 0 1 {name=l185 lab=gnd}
C {lab_pin.sym} 1920 650 0 1 {name=l186 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1700 750 0 0 {name=CR1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 720 0 0 {name=l187 lab=rail}
C {lab_pin.sym} 1700 780 0 0 {name=l188 lab=gnd}
T {3 pF holds the rail through a decision} 1730 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 2300 0 0 {name=RC1 w=0.5e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 2270 0 0 {name=l189 lab=clk}
C {lab_pin.sym} -800 2330 0 0 {name=l190 lab=clk_in}
T {divider: the input gate sees at most 0.95 vddl, so its output can dip below ground without overstress} -770 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 2450 0 0 {name=RC2 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 2420 0 0 {name=l191 lab=clk_in}
C {lab_pin.sym} -800 2480 0 0 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2300 0 0 {name=MPC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2270 0 1 {name=l193 lab=rail}
C {lab_pin.sym} -420 2300 0 0 {name=l194 lab=clk_in}
C {lab_pin.sym} -380 2330 0 1 {name=l195 lab=reset}
C {lab_pin.sym} -380 2300 0 1 {name=l196 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2400 0 0 {name=MNC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2370 0 1 {name=l197 lab=reset}
C {lab_pin.sym} -420 2400 0 0 {name=l198 lab=clk_in}
C {lab_pin.sym} -380 2430 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} -380 2400 0 1 {name=l200 lab=gnd}
T {the gate reset opens first on the rising edge} -340 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MPC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l201 lab=rail}
C {lab_pin.sym} -20 2300 0 0 {name=l202 lab=reset}
C {lab_pin.sym} 20 2330 0 1 {name=l203 lab=reset_b}
C {lab_pin.sym} 20 2300 0 1 {name=l204 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l205 lab=reset_b}
C {lab_pin.sym} -20 2400 0 0 {name=l206 lab=reset}
C {lab_pin.sym} 20 2430 0 1 {name=l207 lab=gnd}
C {lab_pin.sym} 20 2400 0 1 {name=l208 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2300 0 0 {name=MPC3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l209 lab=rail}
C {lab_pin.sym} 380 2300 0 0 {name=l210 lab=reset_b}
C {lab_pin.sym} 420 2330 0 1 {name=l211 lab=compare_b}
C {lab_pin.sym} 420 2300 0 1 {name=l212 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MNC3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l213 lab=compare_b}
C {lab_pin.sym} 380 2400 0 0 {name=l214 lab=reset_b}
C {lab_pin.sym} 420 2430 0 1 {name=l215 lab=gnd}
C {lab_pin.sym} 420 2400 0 1 {name=l216 lab=gnd}
T {rep and det connect before thp and thn let go, so the top plates never float} 460 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=MPC4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l217 lab=rail}
C {lab_pin.sym} 780 2300 0 0 {name=l218 lab=compare_b}
C {lab_pin.sym} 820 2330 0 1 {name=l219 lab=compare}
C {lab_pin.sym} 820 2300 0 1 {name=l220 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MNC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l221 lab=compare}
C {lab_pin.sym} 780 2400 0 0 {name=l222 lab=compare_b}
C {lab_pin.sym} 820 2430 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 820 2400 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=MPC5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l225 lab=rail}
C {lab_pin.sym} 1180 2300 0 0 {name=l226 lab=compare}
C {lab_pin.sym} 1220 2330 0 1 {name=l227 lab=sample}
C {lab_pin.sym} 1220 2300 0 1 {name=l228 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l229 lab=sample}
C {lab_pin.sym} 1180 2400 0 0 {name=l230 lab=compare}
C {lab_pin.sym} 1220 2430 0 1 {name=l231 lab=gnd}
C {lab_pin.sym} 1220 2400 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2600 0 0 {name=MPC6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2570 0 1 {name=l233 lab=rail}
C {lab_pin.sym} -420 2600 0 0 {name=l234 lab=sample}
C {lab_pin.sym} -380 2630 0 1 {name=l235 lab=sample_b}
C {lab_pin.sym} -380 2600 0 1 {name=l236 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2700 0 0 {name=MNC6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2670 0 1 {name=l237 lab=sample_b}
C {lab_pin.sym} -420 2700 0 0 {name=l238 lab=sample}
C {lab_pin.sym} -380 2730 0 1 {name=l239 lab=gnd}
C {lab_pin.sym} -380 2700 0 1 {name=l240 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MPC8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l241 lab=rail}
C {lab_pin.sym} 380 2600 0 0 {name=l242 lab=compare}
C {lab_pin.sym} 420 2630 0 1 {name=l243 lab=delay1}
C {lab_pin.sym} 420 2600 0 1 {name=l244 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MNC8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l245 lab=delay1}
C {lab_pin.sym} 380 2700 0 0 {name=l246 lab=compare}
C {lab_pin.sym} 420 2730 0 1 {name=l247 lab=gnd}
C {lab_pin.sym} 420 2700 0 1 {name=l248 lab=gnd}
T {slow stages: fire follows compare by about 0.6 ns} 460 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2650 0 0 {name=CD1 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2620 0 0 {name=l249 lab=delay1}
C {lab_pin.sym} 600 2680 0 0 {name=l250 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MPC9 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l251 lab=rail}
C {lab_pin.sym} 780 2600 0 0 {name=l252 lab=delay1}
C {lab_pin.sym} 820 2630 0 1 {name=l253 lab=delay2}
C {lab_pin.sym} 820 2600 0 1 {name=l254 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MNC9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=l255 lab=delay2}
C {lab_pin.sym} 780 2700 0 0 {name=l256 lab=delay1}
C {lab_pin.sym} 820 2730 0 1 {name=l257 lab=gnd}
C {lab_pin.sym} 820 2700 0 1 {name=l258 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1000 2650 0 0 {name=CD2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2620 0 0 {name=l259 lab=delay2}
C {lab_pin.sym} 1000 2680 0 0 {name=l260 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2950 0 0 {name=MPC10a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2920 0 1 {name=l261 lab=rail}
C {lab_pin.sym} -420 2950 0 0 {name=l262 lab=delay2}
C {lab_pin.sym} -380 2980 0 1 {name=l263 lab=fire_b}
C {lab_pin.sym} -380 2950 0 1 {name=l264 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 2950 0 0 {name=MPC10b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 2920 0 1 {name=l265 lab=rail}
C {lab_pin.sym} -300 2950 0 0 {name=l266 lab=compare}
C {lab_pin.sym} -260 2980 0 1 {name=l267 lab=fire_b}
C {lab_pin.sym} -260 2950 0 1 {name=l268 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3050 0 0 {name=MNC10a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3020 0 1 {name=l269 lab=fire_b}
C {lab_pin.sym} -420 3050 0 0 {name=l270 lab=delay2}
C {lab_pin.sym} -380 3080 0 1 {name=l271 lab=fire_mid}
C {lab_pin.sym} -380 3050 0 1 {name=l272 lab=gnd}
T {fire drops with compare, so the latch resets at once} -340 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3150 0 0 {name=MNC10b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3120 0 1 {name=l273 lab=fire_mid}
C {lab_pin.sym} -420 3150 0 0 {name=l274 lab=compare}
C {lab_pin.sym} -380 3180 0 1 {name=l275 lab=gnd}
C {lab_pin.sym} -380 3150 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2950 0 0 {name=MPC11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2920 0 1 {name=l277 lab=rail}
C {lab_pin.sym} -20 2950 0 0 {name=l278 lab=fire_b}
C {lab_pin.sym} 20 2980 0 1 {name=l279 lab=fire}
C {lab_pin.sym} 20 2950 0 1 {name=l280 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3050 0 0 {name=MNC11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3020 0 1 {name=l281 lab=fire}
C {lab_pin.sym} -20 3050 0 0 {name=l282 lab=fire_b}
C {lab_pin.sym} 20 3080 0 1 {name=l283 lab=gnd}
C {lab_pin.sym} 20 3050 0 1 {name=l284 lab=gnd}
C {capa.sym} 400 2950 0 0 {name=CW8 m=1 value=3f}
C {lab_pin.sym} 400 2920 0 0 {name=l285 lab=reset}
C {lab_pin.sym} 400 2980 0 0 {name=l286 lab=gnd}
T {wire estimate} 420 2940 0 0 0.2 0.2 {}
C {capa.sym} 600 2950 0 0 {name=CW9 m=1 value=3f}
C {lab_pin.sym} 600 2920 0 0 {name=l287 lab=reset_b}
C {lab_pin.sym} 600 2980 0 0 {name=l288 lab=gnd}
T {wire estimate} 620 2940 0 0 0.2 0.2 {}
C {capa.sym} 800 2950 0 0 {name=CW10 m=1 value=3f}
C {lab_pin.sym} 800 2920 0 0 {name=l289 lab=sample}
C {lab_pin.sym} 800 2980 0 0 {name=l290 lab=gnd}
T {wire estimate} 820 2940 0 0 0.2 0.2 {}
C {capa.sym} 1000 2950 0 0 {name=CW11 m=1 value=3f}
C {lab_pin.sym} 1000 2920 0 0 {name=l291 lab=sample_b}
C {lab_pin.sym} 1000 2980 0 0 {name=l292 lab=gnd}
T {wire estimate} 1020 2940 0 0 0.2 0.2 {}
C {capa.sym} 1200 2950 0 0 {name=CW12 m=1 value=3f}
C {lab_pin.sym} 1200 2920 0 0 {name=l293 lab=compare}
C {lab_pin.sym} 1200 2980 0 0 {name=l294 lab=gnd}
T {wire estimate} 1220 2940 0 0 0.2 0.2 {}
C {capa.sym} 1400 2950 0 0 {name=CW13 m=1 value=3f}
C {lab_pin.sym} 1400 2920 0 0 {name=l295 lab=compare_b}
C {lab_pin.sym} 1400 2980 0 0 {name=l296 lab=gnd}
T {wire estimate} 1420 2940 0 0 0.2 0.2 {}
