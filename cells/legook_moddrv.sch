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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIN l=0.13u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddl}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=data}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=dn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddl}
T {data high pulls dn low} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNIN l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=dn}
C {lab_pin.sym} -20 140 0 1 {name=l6 lab=data}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=gnd}
T {drives DB at fanout 3} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNTG l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=data}
C {lab_pin.sym} 680 0 0 1 {name=l10 lab=vddl}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=dt}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=gnd}
T {always-on pass gate, same delay as IN} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=MPTG l=0.13u w=96u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 110 0 1 {name=l13 lab=data}
C {lab_pin.sym} 680 140 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 720 170 0 1 {name=l15 lab=dt}
C {lab_pin.sym} 720 140 0 1 {name=l16 lab=vddl}
T {so sa and sb switch together} 760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPDA l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=vddl}
C {lab_pin.sym} 1380 0 0 1 {name=l18 lab=dt}
C {lab_pin.sym} 1420 30 0 1 {name=l19 lab=sa}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vddl}
T {lifts sa to vddl fast, which cuts MNCA off and precharges xn} 1460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=MNDA l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 1380 140 0 1 {name=l22 lab=dt}
C {lab_pin.sym} 1420 170 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1420 140 0 1 {name=l24 lab=gnd}
T {sinks the MNCA current that pulls xn down} 1460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPDB l=0.13u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l25 lab=vddl}
C {lab_pin.sym} 2080 0 0 1 {name=l26 lab=dn}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=vddl}
T {lifts sb to vddl fast, which cuts MNCB off and precharges x} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 140 0 0 {name=MNDB l=0.13u w=128u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 110 0 1 {name=l29 lab=sb}
C {lab_pin.sym} 2080 140 0 1 {name=l30 lab=dn}
C {lab_pin.sym} 2120 170 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 2120 140 0 1 {name=l32 lab=gnd}
T {sinks the MNCB current that pulls x down} 2160 120 0 0 0.2 0.2 {}
T {LEVEL SHIFT} -100 480 0 0 0.4 0.4 {}
T {Cascode sources are driven by DA and DB, not gated, so every lv device stays between gnd and vddl.} -100 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 740 0 0 {name=MNCA l=0.45u w=240u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l33 lab=xn}
C {lab_pin.sym} -20 740 0 1 {name=l34 lab=vcas}
C {lab_pin.sym} 20 770 0 1 {name=l35 lab=sa}
C {lab_pin.sym} 20 740 0 1 {name=l36 lab=gnd}
T {well above MPLA at every corner, so the latch flips fast} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 740 0 0 {name=MNCB l=0.45u w=240u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 710 0 1 {name=l37 lab=x}
C {lab_pin.sym} 680 740 0 1 {name=l38 lab=vcas}
C {lab_pin.sym} 720 770 0 1 {name=l39 lab=sb}
C {lab_pin.sym} 720 740 0 1 {name=l40 lab=gnd}
T {well above MPLB at every corner, so the latch flips fast} 760 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPLA l=0.4u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} -20 600 0 1 {name=l42 lab=x}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vcc}
T {pulls xn up once x is low} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPLB l=0.4u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 680 600 0 1 {name=l46 lab=xn}
C {lab_pin.sym} 720 630 0 1 {name=l47 lab=x}
C {lab_pin.sym} 720 600 0 1 {name=l48 lab=vcc}
T {sets the x rise, a larger one only loads x} 760 580 0 0 0.2 0.2 {}
C {capa.sym} 1400 600 0 0 {name=CWX value=5f}
C {lab_pin.sym} 1400 570 0 1 {name=l49 lab=x}
C {lab_pin.sym} 1400 630 0 1 {name=l50 lab=gnd}
T {wire estimate} 1460 580 0 0 0.2 0.2 {}
C {capa.sym} 1700 600 0 0 {name=CWXN value=5f}
C {lab_pin.sym} 1700 570 0 1 {name=l51 lab=xn}
C {lab_pin.sym} 1700 630 0 1 {name=l52 lab=gnd}
T {wire estimate} 1760 580 0 0 0.2 0.2 {}
T {CASCODE BIAS} -100 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RB w=0.5e-6 l=20e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l53 lab=vcc}
C {lab_pin.sym} 0 1230 0 1 {name=l54 lab=vcas}
T {about 10 kOhm, 50 to 100 uA from vcc} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MND1 l=0.45u w=10u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l55 lab=vcas}
C {lab_pin.sym} 680 1200 0 1 {name=l56 lab=vcas}
C {lab_pin.sym} 720 1230 0 1 {name=l57 lab=vmid}
C {lab_pin.sym} 720 1200 0 1 {name=l58 lab=gnd}
T {two gate-source drops set vcas near 1.7 V} 760 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1340 0 0 {name=MND2 l=0.45u w=10u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1310 0 1 {name=l59 lab=vmid}
C {lab_pin.sym} 680 1340 0 1 {name=l60 lab=vmid}
C {lab_pin.sym} 720 1370 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 720 1340 0 1 {name=l62 lab=gnd}
T {cascodes stay off with their sources at vddl} 760 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 1 {name=l63 lab=vcas}
C {lab_pin.sym} 1400 1230 0 1 {name=l64 lab=gnd}
T {1.3 pF holds vcas against the cascode gate charge} 1460 1180 0 0 0.2 0.2 {}
T {OUTPUT CHAIN} -100 1680 0 0 0.4 0.4 {}
T {A1 has a weak PMOS on purpose. Its slow rise delays the data-fall edge by the extra latch transition of the data-rise edge, which trims the pulse width.} -100 1720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPA1 l=0.4u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l65 lab=vcc}
C {lab_pin.sym} -20 1800 0 1 {name=l66 lab=x}
C {lab_pin.sym} 20 1830 0 1 {name=l67 lab=a1}
C {lab_pin.sym} 20 1800 0 1 {name=l68 lab=vcc}
T {P/N 1.25, pulse width trim} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1940 0 0 {name=MNA1 l=0.45u w=48u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l69 lab=a1}
C {lab_pin.sym} -20 1940 0 1 {name=l70 lab=x}
C {lab_pin.sym} 20 1970 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 20 1940 0 1 {name=l72 lab=gnd}
T {low trip point, fanout 1.3} 60 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1800 0 0 {name=MPA2 l=0.4u w=108u ng=54 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 680 1800 0 1 {name=l74 lab=a1}
C {lab_pin.sym} 720 1830 0 1 {name=l75 lab=a2}
C {lab_pin.sym} 720 1800 0 1 {name=l76 lab=vcc}
T {P/N 3 for equal edges} 760 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1940 0 0 {name=MNA2 l=0.45u w=36u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1910 0 1 {name=l77 lab=a2}
C {lab_pin.sym} 680 1940 0 1 {name=l78 lab=a1}
C {lab_pin.sym} 720 1970 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 720 1940 0 1 {name=l80 lab=gnd}
T {fanout 1.8} 760 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MPA3 l=0.4u w=192u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 1380 1800 0 1 {name=l82 lab=a2}
C {lab_pin.sym} 1420 1830 0 1 {name=l83 lab=a3}
C {lab_pin.sym} 1420 1800 0 1 {name=l84 lab=vcc}
T {P/N 3 for equal edges} 1460 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1940 0 0 {name=MNA3 l=0.45u w=64u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1910 0 1 {name=l85 lab=a3}
C {lab_pin.sym} 1380 1940 0 1 {name=l86 lab=a2}
C {lab_pin.sym} 1420 1970 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 1420 1940 0 1 {name=l88 lab=gnd}
T {fanout 1.6} 1460 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=MPA4 l=0.4u w=300u ng=150 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 2080 1800 0 1 {name=l90 lab=a3}
C {lab_pin.sym} 2120 1830 0 1 {name=l91 lab=a4}
C {lab_pin.sym} 2120 1800 0 1 {name=l92 lab=vcc}
T {P/N 3 for equal edges} 2160 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1940 0 0 {name=MNA4 l=0.45u w=100u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1910 0 1 {name=l93 lab=a4}
C {lab_pin.sym} 2080 1940 0 1 {name=l94 lab=a3}
C {lab_pin.sym} 2120 1970 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 2120 1940 0 1 {name=l96 lab=gnd}
T {fanout 1.6} 2160 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1800 0 0 {name=MPA5 l=0.4u w=480u ng=240 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 2780 1800 0 1 {name=l98 lab=a4}
C {lab_pin.sym} 2820 1830 0 1 {name=l99 lab=sw_n}
C {lab_pin.sym} 2820 1800 0 1 {name=l100 lab=vcc}
T {drives four cb inverters and wire, 1.1 pF} 2860 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1940 0 0 {name=MNA5 l=0.45u w=160u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1910 0 1 {name=l101 lab=sw_n}
C {lab_pin.sym} 2780 1940 0 1 {name=l102 lab=a4}
C {lab_pin.sym} 2820 1970 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 2820 1940 0 1 {name=l104 lab=gnd}
T {fanout 1.6 from A4} 2860 1920 0 0 0.2 0.2 {}
C {capa.sym} 2450 2100 0 0 {name=CWA4 value=10f}
C {lab_pin.sym} 2450 2070 0 1 {name=l105 lab=a4}
C {lab_pin.sym} 2450 2130 0 1 {name=l106 lab=gnd}
T {wire estimate} 2510 2080 0 0 0.2 0.2 {}
C {capa.sym} 3150 2100 0 0 {name=CWSW value=84f}
C {lab_pin.sym} 3150 2070 0 1 {name=l107 lab=sw_n}
C {lab_pin.sym} 3150 2130 0 1 {name=l108 lab=gnd}
T {wire estimate, 100 um trunk and four 80 um branches} 3210 2080 0 0 0.2 0.2 {}
