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
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vddl}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=gnd}
T {BIAS} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 0 0 0 {name=MBD w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l1 lab=bias}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} -380 -30 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vcc}
T {mirror diode, 16 to 19 uA} -340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RB w=0.5e-6 l=144e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 1 {name=l5 lab=bias}
C {lab_pin.sym} 100 30 0 1 {name=l6 lab=gnd}
T {75 kOhm: the tails follow the load resistors over temperature} 160 -10 0 0 0.2 0.2 {}
T {PREAMPLIFIER, FIRST STAGE} -400 350 0 0 0.3 0.3 {}
T {both pairs steer into the same loads, so first_p - first_n follows (rep - det) - (thp - thn)} -400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 480 0 0 {name=MTD w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 510 0 1 {name=l7 lab=tail_detector}
C {lab_pin.sym} -420 480 0 0 {name=l8 lab=bias}
C {lab_pin.sym} -380 450 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} -380 480 0 1 {name=l10 lab=vcc}
T {65 to 78 uA, long for output resistance} -340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 480 0 0 {name=MTT w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 1 {name=l11 lab=tail_threshold}
C {lab_pin.sym} 80 480 0 0 {name=l12 lab=bias}
C {lab_pin.sym} 120 450 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 120 480 0 1 {name=l14 lab=vcc}
T {same as MTD} 160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=RDREP w=4e-6 l=57e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 1 {name=l15 lab=tail_detector}
C {lab_pin.sym} 600 510 0 1 {name=l16 lab=source_rep}
T {3.75 kOhm: linear to about 0.35 V} 660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 480 0 0 {name=RDDET w=4e-6 l=57e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 450 0 1 {name=l17 lab=tail_detector}
C {lab_pin.sym} 1100 510 0 1 {name=l18 lab=source_det}
C {sg13g2_pr/rppd.sym} -400 630 0 0 {name=RDTHP w=4e-6 l=57e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 600 0 1 {name=l19 lab=tail_threshold}
C {lab_pin.sym} -400 660 0 1 {name=l20 lab=source_thp}
C {sg13g2_pr/rppd.sym} 100 630 0 0 {name=RDTHN w=4e-6 l=57e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 600 0 1 {name=l21 lab=tail_threshold}
C {lab_pin.sym} 100 660 0 1 {name=l22 lab=source_thn}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 630 0 0 {name=MREP w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 660 0 1 {name=l23 lab=first_n}
C {lab_pin.sym} 580 630 0 0 {name=l24 lab=rep}
C {lab_pin.sym} 620 600 0 1 {name=l25 lab=source_rep}
C {lab_pin.sym} 620 630 0 1 {name=l26 lab=source_rep}
T {40 um2 for 0.7 mV sigma, wide for tail headroom at thp 1.0 V, own well} 660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 630 0 0 {name=MDET w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 660 0 1 {name=l27 lab=first_p}
C {lab_pin.sym} 1080 630 0 0 {name=l28 lab=det}
C {lab_pin.sym} 1120 600 0 1 {name=l29 lab=source_det}
C {lab_pin.sym} 1120 630 0 1 {name=l30 lab=source_det}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 780 0 0 {name=MTHP w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 810 0 1 {name=l31 lab=first_p}
C {lab_pin.sym} -420 780 0 0 {name=l32 lab=thp}
C {lab_pin.sym} -380 750 0 1 {name=l33 lab=source_thp}
C {lab_pin.sym} -380 780 0 1 {name=l34 lab=source_thp}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 780 0 0 {name=MTHN w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l35 lab=first_n}
C {lab_pin.sym} 80 780 0 0 {name=l36 lab=thn}
C {lab_pin.sym} 120 750 0 1 {name=l37 lab=source_thn}
C {lab_pin.sym} 120 780 0 1 {name=l38 lab=source_thn}
C {sg13g2_pr/rppd.sym} 600 780 0 0 {name=RFP w=3e-6 l=100e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 1 {name=l39 lab=first_p}
C {lab_pin.sym} 600 810 0 1 {name=l40 lab=gnd}
T {8.7 kOhm: low enough that thn at 0.1 V leaves its device saturated} 660 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 780 0 0 {name=RFN w=3e-6 l=100e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 750 0 1 {name=l41 lab=first_n}
C {lab_pin.sym} 1100 810 0 1 {name=l42 lab=gnd}
T {PREAMPLIFIER, SECOND STAGE} -400 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1380 0 0 {name=MTS w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1410 0 1 {name=l43 lab=tail_second}
C {lab_pin.sym} -420 1380 0 0 {name=l44 lab=bias}
C {lab_pin.sym} -380 1350 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} -380 1380 0 1 {name=l46 lab=vcc}
T {half of MTD} -340 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1380 0 0 {name=MSP w=60u l=0.5u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l47 lab=second_n}
C {lab_pin.sym} 80 1380 0 0 {name=l48 lab=first_p}
C {lab_pin.sym} 120 1350 0 1 {name=l49 lab=tail_second}
C {lab_pin.sym} 120 1380 0 1 {name=l50 lab=tail_second}
T {wide and short: gain 10 or more at every corner, 30 um2 for 0.8 mV sigma} 160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1380 0 0 {name=MSN w=60u l=0.5u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1410 0 1 {name=l51 lab=second_p}
C {lab_pin.sym} 580 1380 0 0 {name=l52 lab=first_n}
C {lab_pin.sym} 620 1350 0 1 {name=l53 lab=tail_second}
C {lab_pin.sym} 620 1380 0 1 {name=l54 lab=tail_second}
C {sg13g2_pr/rppd.sym} 1100 1380 0 0 {name=RSP w=1e-6 l=190e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1350 0 1 {name=l55 lab=second_p}
C {lab_pin.sym} 1100 1410 0 1 {name=l56 lab=gnd}
T {50 kOhm: 0.8 V or more for the latch pair} 1160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 1530 0 0 {name=RSN w=1e-6 l=190e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1500 0 1 {name=l57 lab=second_n}
C {lab_pin.sym} -400 1560 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 1530 0 0 {name=CNP model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1500 0 1 {name=l59 lab=first_p}
C {lab_pin.sym} 100 1560 0 1 {name=l60 lab=second_p}
T {cancels the Miller charge of MSP's gate-drain capacitance} 160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1530 0 0 {name=CNN model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1500 0 1 {name=l61 lab=first_n}
C {lab_pin.sym} 600 1560 0 1 {name=l62 lab=second_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1530 0 0 {name=MCP w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1500 0 1 {name=l63 lab=second_p}
C {lab_pin.sym} 1080 1530 0 0 {name=l64 lab=second_p}
C {lab_pin.sym} 1120 1560 0 1 {name=l65 lab=second_n}
C {lab_pin.sym} 1120 1530 0 1 {name=l66 lab=gnd}
T {clamp: the latch gates stay under 1.25 V} 1160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1680 0 0 {name=MCN w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1650 0 1 {name=l67 lab=second_n}
C {lab_pin.sym} -420 1680 0 0 {name=l68 lab=second_n}
C {lab_pin.sym} -380 1710 0 1 {name=l69 lab=second_p}
C {lab_pin.sym} -380 1680 0 1 {name=l70 lab=gnd}
T {STRONGARM LATCH} -400 2030 0 0 0.3 0.3 {}
T {every node between the pairs is precharged while fire is low} -400 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2160 0 0 {name=MT w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2130 0 1 {name=l71 lab=tail}
C {lab_pin.sym} -420 2160 0 0 {name=l72 lab=fire}
C {lab_pin.sym} -380 2190 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} -380 2160 0 1 {name=l74 lab=gnd}
T {tail switch} -340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2160 0 0 {name=M1 w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l75 lab=drain_p}
C {lab_pin.sym} 80 2160 0 0 {name=l76 lab=second_n}
C {lab_pin.sym} 120 2190 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 120 2160 0 1 {name=l78 lab=gnd}
T {its offset divides by the preamplifier gain} 160 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2160 0 0 {name=M2 w=4u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 1 {name=l79 lab=drain_n}
C {lab_pin.sym} 580 2160 0 0 {name=l80 lab=second_p}
C {lab_pin.sym} 620 2190 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 620 2160 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2160 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2130 0 1 {name=l83 lab=latch_p}
C {lab_pin.sym} 1080 2160 0 0 {name=l84 lab=latch_n}
C {lab_pin.sym} 1120 2190 0 1 {name=l85 lab=drain_p}
C {lab_pin.sym} 1120 2160 0 1 {name=l86 lab=gnd}
T {latch pairs: short for fast regeneration} 1160 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2310 0 0 {name=M4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 2280 0 1 {name=l87 lab=latch_n}
C {lab_pin.sym} -420 2310 0 0 {name=l88 lab=latch_p}
C {lab_pin.sym} -380 2340 0 1 {name=l89 lab=drain_n}
C {lab_pin.sym} -380 2310 0 1 {name=l90 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2310 0 0 {name=M5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2340 0 1 {name=l91 lab=latch_p}
C {lab_pin.sym} 80 2310 0 0 {name=l92 lab=latch_n}
C {lab_pin.sym} 120 2280 0 1 {name=l93 lab=rail}
C {lab_pin.sym} 120 2310 0 1 {name=l94 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2310 0 0 {name=M6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2340 0 1 {name=l95 lab=latch_n}
C {lab_pin.sym} 580 2310 0 0 {name=l96 lab=latch_p}
C {lab_pin.sym} 620 2280 0 1 {name=l97 lab=rail}
C {lab_pin.sym} 620 2310 0 1 {name=l98 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2310 0 0 {name=M7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2340 0 1 {name=l99 lab=latch_p}
C {lab_pin.sym} 1080 2310 0 0 {name=l100 lab=fire}
C {lab_pin.sym} 1120 2280 0 1 {name=l101 lab=rail}
C {lab_pin.sym} 1120 2310 0 1 {name=l102 lab=rail}
T {precharge} 1160 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2460 0 0 {name=M8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2490 0 1 {name=l103 lab=latch_n}
C {lab_pin.sym} -420 2460 0 0 {name=l104 lab=fire}
C {lab_pin.sym} -380 2430 0 1 {name=l105 lab=rail}
C {lab_pin.sym} -380 2460 0 1 {name=l106 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2460 0 0 {name=M9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2490 0 1 {name=l107 lab=drain_p}
C {lab_pin.sym} 80 2460 0 0 {name=l108 lab=fire}
C {lab_pin.sym} 120 2430 0 1 {name=l109 lab=rail}
C {lab_pin.sym} 120 2460 0 1 {name=l110 lab=rail}
T {narrow: a slow rise of the drains keeps the latch nodes within 70 mV of the rail} 160 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2460 0 0 {name=M10 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2490 0 1 {name=l111 lab=drain_n}
C {lab_pin.sym} 580 2460 0 0 {name=l112 lab=fire}
C {lab_pin.sym} 620 2430 0 1 {name=l113 lab=rail}
C {lab_pin.sym} 620 2460 0 1 {name=l114 lab=rail}
T {DECISION HOLD} -400 2810 0 0 0.3 0.3 {}
T {set and clear are low while the latch precharges, so the keeper holds the last decision} -400 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 2940 0 0 {name=MSETP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 2970 0 1 {name=l115 lab=set}
C {lab_pin.sym} -420 2940 0 0 {name=l116 lab=latch_p}
C {lab_pin.sym} -380 2910 0 1 {name=l117 lab=rail}
C {lab_pin.sym} -380 2940 0 1 {name=l118 lab=rail}
T {low threshold: flips only on a regenerated latch node} -340 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2940 0 0 {name=MSETN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2910 0 1 {name=l119 lab=set}
C {lab_pin.sym} 80 2940 0 0 {name=l120 lab=latch_p}
C {lab_pin.sym} 120 2970 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 120 2940 0 1 {name=l122 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2940 0 0 {name=MCLRP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l123 lab=clear}
C {lab_pin.sym} 580 2940 0 0 {name=l124 lab=latch_n}
C {lab_pin.sym} 620 2910 0 1 {name=l125 lab=rail}
C {lab_pin.sym} 620 2940 0 1 {name=l126 lab=rail}
T {same load on latch_n as on latch_p} 660 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2940 0 0 {name=MCLRN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2910 0 1 {name=l127 lab=clear}
C {lab_pin.sym} 1080 2940 0 0 {name=l128 lab=latch_n}
C {lab_pin.sym} 1120 2970 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 1120 2940 0 1 {name=l130 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3090 0 0 {name=MSET w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 3060 0 1 {name=l131 lab=hold_b}
C {lab_pin.sym} -420 3090 0 0 {name=l132 lab=set}
C {lab_pin.sym} -380 3120 0 1 {name=l133 lab=gnd}
C {lab_pin.sym} -380 3090 0 1 {name=l134 lab=gnd}
T {set and clear overpower the weak keeper, and no device is stacked, so no node floats} -340 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3090 0 0 {name=MCLR w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3060 0 1 {name=l135 lab=hold}
C {lab_pin.sym} 80 3090 0 0 {name=l136 lab=clear}
C {lab_pin.sym} 120 3120 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 120 3090 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3090 0 0 {name=MKP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3120 0 1 {name=l139 lab=hold}
C {lab_pin.sym} 580 3090 0 0 {name=l140 lab=hold_b}
C {lab_pin.sym} 620 3060 0 1 {name=l141 lab=rail}
C {lab_pin.sym} 620 3090 0 1 {name=l142 lab=rail}
T {keeper} 660 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3090 0 0 {name=MKN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3060 0 1 {name=l143 lab=hold}
C {lab_pin.sym} 1080 3090 0 0 {name=l144 lab=hold_b}
C {lab_pin.sym} 1120 3120 0 1 {name=l145 lab=gnd}
C {lab_pin.sym} 1120 3090 0 1 {name=l146 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3240 0 0 {name=MKP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 3270 0 1 {name=l147 lab=hold_b}
C {lab_pin.sym} -420 3240 0 0 {name=l148 lab=hold}
C {lab_pin.sym} -380 3210 0 1 {name=l149 lab=rail}
C {lab_pin.sym} -380 3240 0 1 {name=l150 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3240 0 0 {name=MKN2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3210 0 1 {name=l151 lab=hold_b}
C {lab_pin.sym} 80 3240 0 0 {name=l152 lab=hold}
C {lab_pin.sym} 120 3270 0 1 {name=l153 lab=gnd}
C {lab_pin.sym} 120 3240 0 1 {name=l154 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3240 0 0 {name=MOP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3270 0 1 {name=l155 lab=out}
C {lab_pin.sym} 580 3240 0 0 {name=l156 lab=hold_b}
C {lab_pin.sym} 620 3210 0 1 {name=l157 lab=rail}
C {lab_pin.sym} 620 3240 0 1 {name=l158 lab=rail}
T {drives the SAR input and its wire} 660 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3240 0 0 {name=MON w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3210 0 1 {name=l159 lab=out}
C {lab_pin.sym} 1080 3240 0 0 {name=l160 lab=hold_b}
C {lab_pin.sym} 1120 3270 0 1 {name=l161 lab=gnd}
C {lab_pin.sym} 1120 3240 0 1 {name=l162 lab=gnd}
T {CLOCK BUFFER} -400 3740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 3840 0 0 {name=RC1 w=1e-6 l=1.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 3810 0 1 {name=l163 lab=clk}
C {lab_pin.sym} -400 3870 0 1 {name=l164 lab=clk_in}
T {divider: the first gate sees at most 0.95 vddl} -340 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 3840 0 0 {name=RC2 w=0.5e-6 l=18e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3810 0 1 {name=l165 lab=clk_in}
C {lab_pin.sym} 100 3870 0 1 {name=l166 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3840 0 0 {name=MCP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3870 0 1 {name=l167 lab=fire_b}
C {lab_pin.sym} 580 3840 0 0 {name=l168 lab=clk_in}
C {lab_pin.sym} 620 3810 0 1 {name=l169 lab=rail}
C {lab_pin.sym} 620 3840 0 1 {name=l170 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3840 0 0 {name=MCN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3810 0 1 {name=l171 lab=fire_b}
C {lab_pin.sym} 1080 3840 0 0 {name=l172 lab=clk_in}
C {lab_pin.sym} 1120 3870 0 1 {name=l173 lab=gnd}
C {lab_pin.sym} 1120 3840 0 1 {name=l174 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 3990 0 0 {name=MCP2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 4020 0 1 {name=l175 lab=fire}
C {lab_pin.sym} -420 3990 0 0 {name=l176 lab=fire_b}
C {lab_pin.sym} -380 3960 0 1 {name=l177 lab=rail}
C {lab_pin.sym} -380 3990 0 1 {name=l178 lab=rail}
T {drives the tail and four precharge gates} -340 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3990 0 0 {name=MCN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3960 0 1 {name=l179 lab=fire}
C {lab_pin.sym} 80 3990 0 0 {name=l180 lab=fire_b}
C {lab_pin.sym} 120 4020 0 1 {name=l181 lab=gnd}
C {lab_pin.sym} 120 3990 0 1 {name=l182 lab=gnd}
T {LOCAL RAIL} -400 4340 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 4440 0 0 {name=RR1 w=1e-6 l=3.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 4410 0 1 {name=l183 lab=vddl}
C {lab_pin.sym} -400 4470 0 1 {name=l184 lab=rail}
T {the logic runs 50 mV or more under vddl at 1.32 V, so switching overshoot stays inside the lv limit} -340 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4440 0 0 {name=MR1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4410 0 1 {name=l185 lab=rail}
C {lab_pin.sym} 80 4440 0 0 {name=l186 lab=rail}
C {lab_pin.sym} 120 4470 0 1 {name=l187 lab=bleed}
C {lab_pin.sym} 120 4440 0 1 {name=l188 lab=gnd}
T {diode bleed: about 100 uA at 1.32 V and fast-cold, 8 to 33 uA at 1.08 V} 160 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4440 0 0 {name=MR2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4410 0 1 {name=l189 lab=bleed}
C {lab_pin.sym} 580 4440 0 0 {name=l190 lab=bleed}
C {lab_pin.sym} 620 4470 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} 620 4440 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1100 4440 0 0 {name=CR1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 4410 0 1 {name=l193 lab=rail}
C {lab_pin.sym} 1100 4470 0 1 {name=l194 lab=gnd}
T {3 pF holds the rail through a decision} 1160 4430 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} -400 4940 0 0 0.3 0.3 {}
C {capa.sym} -400 5040 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} -400 5010 0 1 {name=l195 lab=first_p}
C {lab_pin.sym} -400 5070 0 1 {name=l196 lab=gnd}
C {capa.sym} 100 5040 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 100 5010 0 1 {name=l197 lab=first_n}
C {lab_pin.sym} 100 5070 0 1 {name=l198 lab=gnd}
C {capa.sym} 600 5040 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 600 5010 0 1 {name=l199 lab=second_p}
C {lab_pin.sym} 600 5070 0 1 {name=l200 lab=gnd}
C {capa.sym} 1100 5040 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 1100 5010 0 1 {name=l201 lab=second_n}
C {lab_pin.sym} 1100 5070 0 1 {name=l202 lab=gnd}
C {capa.sym} -400 5190 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} -400 5160 0 1 {name=l203 lab=latch_p}
C {lab_pin.sym} -400 5220 0 1 {name=l204 lab=gnd}
C {capa.sym} 100 5190 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 100 5160 0 1 {name=l205 lab=latch_n}
C {lab_pin.sym} 100 5220 0 1 {name=l206 lab=gnd}
C {capa.sym} 600 5190 0 0 {name=CW7 m=1 value=4f}
C {lab_pin.sym} 600 5160 0 1 {name=l207 lab=tail}
C {lab_pin.sym} 600 5220 0 1 {name=l208 lab=gnd}
C {capa.sym} 1100 5190 0 0 {name=CW8 m=1 value=3f}
C {lab_pin.sym} 1100 5160 0 1 {name=l209 lab=fire}
C {lab_pin.sym} 1100 5220 0 1 {name=l210 lab=gnd}
C {capa.sym} -400 5340 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} -400 5310 0 1 {name=l211 lab=hold}
C {lab_pin.sym} -400 5370 0 1 {name=l212 lab=gnd}
C {capa.sym} 100 5340 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 100 5310 0 1 {name=l213 lab=hold_b}
C {lab_pin.sym} 100 5370 0 1 {name=l214 lab=gnd}
