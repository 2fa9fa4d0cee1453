v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CURRENT LOOP} -60 -260 0 0 0.4 0.4 {}
T {The cells' total cascode current flows through RTOP and i_trim sinks through RREF, 33 times RTOP.} -60 -230 0 0 0.2 0.2 {}
T {MCB compares the two drops and moves hold, and so vb_pa, until they are equal, under drive too.} -60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTOP w=5e-6 l=1.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=33}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcc_pa}
T {33 units of 92 ohm in parallel, 2.8 ohm, 68 mV at 24 mA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RREF w=5e-6 l=1.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 0 150 0 0 {name=l4 lab=ref_top}
T {one unit of RTOP, so the cells carry 33 times i_trim} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MTRIM1 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l7 lab=i_trim}
C {lab_pin.sym} 180 400 0 1 {name=l8 lab=i_trim}
C {lab_pin.sym} 220 430 0 0 {name=l9 lab=gnd}
C {lab_pin.sym} 220 400 0 0 {name=l10 lab=gnd}
T {i_trim mirror, long for matching} 290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=MTRIM2 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l11 lab=ref_top}
C {lab_pin.sym} 180 560 0 1 {name=l12 lab=i_trim}
C {lab_pin.sym} 220 590 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} 220 560 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 720 0 0 {name=MCA l=3u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l15 lab=sense_top}
C {lab_pin.sym} 180 720 0 1 {name=l16 lab=sense_ref}
C {lab_pin.sym} 220 750 0 0 {name=l17 lab=ref_top}
C {lab_pin.sym} 220 720 0 0 {name=l18 lab=ref_top}
T {common-gate pair: diode on the reference drop} 290 710 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 720 0 0 {name=DCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 690 0 0 {name=l15c lab=sense_top}
C {lab_pin.sym} 580 720 0 1 {name=l15d lab=sense_top}
C {lab_pin.sym} 620 750 0 0 {name=l15e lab=sense_ref}
C {lab_pin.sym} 620 720 0 0 {name=l15f lab=gnd}
T {lifts the drain of MCA by a Vbe to near hold, so MCA and MCB see the same Vds} 690 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 0 0 {name=MCB l=3u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 180 880 0 1 {name=l20 lab=sense_ref}
C {lab_pin.sym} 220 910 0 0 {name=l21 lab=sense_b}
C {lab_pin.sym} 220 880 0 0 {name=l22 lab=sense_b}
C {sg13g2_pr/rppd.sym} 400 880 0 0 {name=RSB w=5e-6 l=1.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 850 0 0 {name=l24b lab=vcc_pa}
C {lab_pin.sym} 400 910 0 0 {name=l25b lab=sense_b}
T {one unit: MCB's feed drops as much as MCA's does in RREF} 490 870 0 0 0.2 0.2 {}
T {sees the cells' drop} 290 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1040 0 0 {name=MLP l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 180 1040 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} 220 1070 0 0 {name=l25 lab=loop_n}
C {lab_pin.sym} 220 1040 0 0 {name=l26 lab=vcc}
T {eight times the 25 uA feed, so hold slews at 400 mV/ns} 290 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MLN l=6u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l27 lab=loop_n}
C {lab_pin.sym} 180 1200 0 1 {name=l28 lab=loop_n}
C {lab_pin.sym} 220 1230 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 220 1200 0 0 {name=l30 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1360 0 0 {name=MLA l=6u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 0 {name=l31 lab=sense_ref}
C {lab_pin.sym} 180 1360 0 1 {name=l32 lab=loop_n}
C {lab_pin.sym} 220 1390 0 0 {name=l33 lab=gnd}
C {lab_pin.sym} 220 1360 0 0 {name=l34 lab=gnd}
T {equal sinks under MCA and MCB, long for the same reason} 290 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1520 0 0 {name=MLB l=6u w=96u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l35 lab=hold}
C {lab_pin.sym} 180 1520 0 1 {name=l36 lab=loop_n}
C {lab_pin.sym} 220 1550 0 0 {name=l37 lab=gnd}
C {lab_pin.sym} 220 1520 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 1680 0 0 {name=CHOLD model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 0 1710 0 0 {name=l40 lab=gnd}
T {0.49 pF, dominant pole of the current loop} 290 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1840 0 0 {name=CPA1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1810 0 0 {name=l43 lab=vcc_pa}
C {lab_pin.sym} 0 1870 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 1840 0 0 {name=CPA2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1810 0 0 {name=l45 lab=vcc_pa}
C {lab_pin.sym} 200 1870 0 0 {name=l46 lab=gnd}
T {14.7 pF on vcc_pa beside the cells' own 7.6 pF} 290 1830 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=CWHOLD m=1 value=20f}
C {lab_pin.sym} 0 1970 0 0 {name=l15b lab=hold}
C {lab_pin.sym} 0 2030 0 0 {name=l16b lab=gnd}
T {wire estimate} 90 1990 0 0 0.2 0.2 {}
T {BASE FOLLOWERS} 640 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QPA1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=vcc_drv}
C {lab_pin.sym} 680 0 0 1 {name=l18 lab=hold}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=vb_pa}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=gnd}
T {QPA1 to QPA4 follow the current loop} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 160 0 0 {name=QPA2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 130 0 0 {name=l21 lab=vcc_drv}
C {lab_pin.sym} 680 160 0 1 {name=l22 lab=hold}
C {lab_pin.sym} 720 190 0 0 {name=l23 lab=vb_pa}
C {lab_pin.sym} 720 160 0 0 {name=l24 lab=gnd}
T {collectors on vcc_drv keep Vce below 1.5 V with no trim current} 790 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 320 0 0 {name=QPA3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 290 0 0 {name=l25 lab=vcc_drv}
C {lab_pin.sym} 680 320 0 1 {name=l26 lab=hold}
C {lab_pin.sym} 720 350 0 0 {name=l27 lab=vb_pa}
C {lab_pin.sym} 720 320 0 0 {name=l28 lab=gnd}
T {separate units average the Vbe mismatch of vb_pa against vb_drv} 790 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 480 0 0 {name=QPA4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 450 0 0 {name=l29 lab=vcc_drv}
C {lab_pin.sym} 680 480 0 1 {name=l30 lab=hold}
C {lab_pin.sym} 720 510 0 0 {name=l31 lab=vb_pa}
C {lab_pin.sym} 720 480 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 640 0 0 {name=QDRV1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 610 0 0 {name=l33 lab=vcc_drv}
C {lab_pin.sym} 680 640 0 1 {name=l34 lab=rdrv}
C {lab_pin.sym} 720 670 0 0 {name=l35 lab=vb_drv}
C {lab_pin.sym} 720 640 0 0 {name=l36 lab=gnd}
T {QDRV1 and QDRV2 follow the driver reference, so the driver keeps its current under drive and with the code} 790 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 800 0 0 {name=QDRV2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 770 0 0 {name=l37 lab=vcc_drv}
C {lab_pin.sym} 680 800 0 1 {name=l38 lab=rdrv}
C {lab_pin.sym} 720 830 0 0 {name=l39 lab=vb_drv}
C {lab_pin.sym} 720 800 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 960 0 0 {name=RPA1 w=1e-6 l=10.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 930 0 0 {name=l41 lab=vb_pa}
C {lab_pin.sym} 700 990 0 0 {name=l42 lab=gnd}
T {0.3 mA bleed, sinks the CE base current step and lowers the follower impedance} 790 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1120 0 0 {name=RPA2 w=1e-6 l=10.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1090 0 0 {name=l43 lab=vb_pa}
C {lab_pin.sym} 700 1150 0 0 {name=l44 lab=gnd}
T {0.3 mA bleed} 790 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1280 0 0 {name=RDRV w=1e-6 l=10.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1250 0 0 {name=l45 lab=vb_drv}
C {lab_pin.sym} 700 1310 0 0 {name=l46 lab=gnd}
T {0.3 mA bleed, half of vb_pa} 790 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1440 0 0 {name=CPA model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1410 0 0 {name=l47 lab=vb_pa}
C {lab_pin.sym} 700 1470 0 0 {name=l48 lab=gnd}
T {3.75 pF holds vb_pa while the cells switch} 790 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1600 0 0 {name=CDRV model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1570 0 0 {name=l49 lab=vb_drv}
C {lab_pin.sym} 700 1630 0 0 {name=l50 lab=gnd}
T {2.4 pF holds vb_drv against the driver base current} 790 1580 0 0 0.2 0.2 {}
C {capa.sym} 700 1760 0 0 {name=CWPA m=1 value=50f}
C {lab_pin.sym} 700 1730 0 0 {name=l51 lab=vb_pa}
C {lab_pin.sym} 700 1790 0 0 {name=l52 lab=gnd}
T {wire estimate} 790 1740 0 0 0.2 0.2 {}
C {capa.sym} 700 1920 0 0 {name=CWDRV m=1 value=30f}
C {lab_pin.sym} 700 1890 0 0 {name=l53 lab=vb_drv}
C {lab_pin.sym} 700 1950 0 0 {name=l54 lab=gnd}
T {wire estimate} 790 1900 0 0 0.2 0.2 {}
T {FEED BIAS} 1340 -260 0 0 0.4 0.4 {}
T {DRIVER REFERENCE} 1340 1900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MTRIM3 l=2u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l316 lab=drv_mirror}
C {lab_pin.sym} 1180 2000 0 1 {name=l317 lab=i_trim}
C {lab_pin.sym} 1220 2030 0 0 {name=l318 lab=gnd}
C {lab_pin.sym} 1220 2000 0 0 {name=l319 lab=gnd}
X 1290 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1840 0 0 {name=MDRA l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1810 0 0 {name=l320 lab=vcc}
C {lab_pin.sym} 1180 1840 0 1 {name=l321 lab=drv_mirror}
C {lab_pin.sym} 1220 1870 0 0 {name=l322 lab=drv_mirror}
C {lab_pin.sym} 1220 1840 0 0 {name=l323 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2000 0 0 {name=MDR l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l300 lab=vcc}
C {lab_pin.sym} 1380 2000 0 1 {name=l301 lab=drv_mirror}
C {lab_pin.sym} 1420 2030 0 0 {name=l302 lab=rdrv}
C {lab_pin.sym} 1420 2000 0 0 {name=l303 lab=vcc}
T {mirror into the driver reference, 0.34 mA at full scale} 1490 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 2160 0 0 {name=DDR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 2130 0 0 {name=l304 lab=rdrv}
C {lab_pin.sym} 1380 2160 0 1 {name=l305 lab=rdrv}
C {lab_pin.sym} 1420 2190 0 0 {name=l306 lab=rdrv_mid}
C {lab_pin.sym} 1420 2160 0 0 {name=l307 lab=gnd}
T {two Vbe, one for QDRV and one for the driver} 1490 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 2320 0 0 {name=DDR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 2290 0 0 {name=l308 lab=rdrv_mid}
C {lab_pin.sym} 1380 2320 0 1 {name=l309 lab=rdrv_mid}
C {lab_pin.sym} 1420 2350 0 0 {name=l310 lab=rdrv_e}
C {lab_pin.sym} 1420 2320 0 0 {name=l311 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1400 2480 0 0 {name=CDRREF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 2450 0 0 {name=l312 lab=rdrv}
C {lab_pin.sym} 1400 2510 0 0 {name=l313 lab=gnd}
T {0.6 pF} 1490 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2320 0 0 {name=RDRE w=2e-6 l=1.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2290 0 0 {name=l314 lab=rdrv_e}
C {lab_pin.sym} 1600 2350 0 0 {name=l315 lab=gnd}
T {240 ohm, the driver's 10 ohm emitter resistor scaled by its current} 1690 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPB l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 1380 0 0 1 {name=l56 lab=pbias}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 1420 0 0 0 {name=l58 lab=vcc}
T {25 uA diode, unit of the reference feeds} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=RPB w=0.5e-6 l=120.389e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 1400 190 0 0 {name=l60 lab=gnd}
T {62 k sets the 25 uA} 1490 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=CPB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 1400 350 0 0 {name=l62 lab=gnd}
T {to gnd, so the feeds turn on hard during a fast supply ramp} 1490 300 0 0 0.2 0.2 {}
T {VCB REGULATOR} 2040 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MFCB l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l63 lab=ref_cb}
C {lab_pin.sym} 2080 0 0 1 {name=l64 lab=pbias}
C {lab_pin.sym} 2120 -30 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 2120 0 0 0 {name=l66 lab=vcc}
T {12 x MPB, 0.3 mA, slews ref_cb at 40 mV/ns for the supply ramp} 2190 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 160 0 0 {name=MSCB l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l67 lab=ref_cb}
C {lab_pin.sym} 2080 160 0 1 {name=l68 lab=ref_cb}
C {lab_pin.sym} 2120 130 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 2120 160 0 0 {name=l70 lab=vcc}
T {pulls ref_cb up during the supply ramp, off in operation} 2190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=RACB w=0.5e-6 l=16.270e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 290 0 0 {name=l71 lab=vcb}
C {lab_pin.sym} 2100 350 0 0 {name=l72 lab=nb_cb}
T {66 uA into Q1CBA and Q1CBB} 2190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 480 0 0 {name=Q1CBA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 450 0 0 {name=l73 lab=nb_cb}
C {lab_pin.sym} 2080 480 0 1 {name=l74 lab=nb_cb}
C {lab_pin.sym} 2120 510 0 0 {name=l75 lab=gnd}
C {lab_pin.sym} 2120 480 0 0 {name=l76 lab=gnd}
T {Q1CBA and Q1CBB at twice the current of Q2CBA to Q2CBD} 2190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 640 0 0 {name=Q1CBB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 610 0 0 {name=l77 lab=nb_cb}
C {lab_pin.sym} 2080 640 0 1 {name=l78 lab=nb_cb}
C {lab_pin.sym} 2120 670 0 0 {name=l79 lab=gnd}
C {lab_pin.sym} 2120 640 0 0 {name=l80 lab=gnd}
T {density ratio 24, delta-Vbe 82 mV} 2190 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 800 0 0 {name=Q2CBA model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2120 770 0 0 {name=l81 lab=n2_cb}
C {lab_pin.sym} 2080 800 0 1 {name=l82 lab=nb_cb}
C {lab_pin.sym} 2120 830 0 0 {name=l83 lab=ep_cb}
C {lab_pin.sym} 2120 800 0 0 {name=l84 lab=gnd}
T {units in parallel average the Vbe mismatch} 2190 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 960 0 0 {name=Q2CBB model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2120 930 0 0 {name=l85 lab=n2_cb}
C {lab_pin.sym} 2080 960 0 1 {name=l86 lab=nb_cb}
C {lab_pin.sym} 2120 990 0 0 {name=l87 lab=ep_cb}
C {lab_pin.sym} 2120 960 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 1120 0 0 {name=Q2CBC model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2120 1090 0 0 {name=l89 lab=n2_cb}
C {lab_pin.sym} 2080 1120 0 1 {name=l90 lab=nb_cb}
C {lab_pin.sym} 2120 1150 0 0 {name=l91 lab=ep_cb}
C {lab_pin.sym} 2120 1120 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 1280 0 0 {name=Q2CBD model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2120 1250 0 0 {name=l93 lab=n2_cb}
C {lab_pin.sym} 2080 1280 0 1 {name=l94 lab=nb_cb}
C {lab_pin.sym} 2120 1310 0 0 {name=l95 lab=ep_cb}
C {lab_pin.sym} 2120 1280 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 1440 0 0 {name=RPCB w=0.5e-6 l=4.593e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1410 0 0 {name=l97 lab=ep_cb}
C {lab_pin.sym} 2100 1470 0 0 {name=l98 lab=gnd}
T {33 uA PTAT from the 82 mV delta-Vbe} 2190 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1600 0 0 {name=RBCB w=0.5e-6 l=17.827e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1570 0 0 {name=l99 lab=vcb}
C {lab_pin.sym} 2100 1630 0 0 {name=l100 lab=n2_cb}
T {RBCB over RPCB sets the PTAT part of vcb} 2190 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1760 0 0 {name=RDCB w=0.5e-6 l=69.789e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1730 0 0 {name=l101 lab=n2_cb}
C {lab_pin.sym} 2100 1790 0 0 {name=l102 lab=gnd}
T {RBCB over RDCB adds Vbe, flat vcb over temperature} 2190 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1920 0 0 {name=CFCB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1890 0 0 {name=l103 lab=vcb}
C {lab_pin.sym} 2100 1950 0 0 {name=l104 lab=n2_cb}
T {1.35 pF, phase lead across RBCB} 2190 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2080 0 0 {name=Q3CB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 2050 0 0 {name=l105 lab=y_cb}
C {lab_pin.sym} 2080 2080 0 1 {name=l106 lab=n2_cb}
C {lab_pin.sym} 2120 2110 0 0 {name=l107 lab=gnd}
C {lab_pin.sym} 2120 2080 0 0 {name=l108 lab=gnd}
T {error amplifier, pulls ref_cb down} 2190 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2240 0 0 {name=DYCB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 2210 0 0 {name=l109 lab=ref_cb}
C {lab_pin.sym} 2080 2240 0 1 {name=l110 lab=ref_cb}
C {lab_pin.sym} 2120 2270 0 0 {name=l111 lab=y_cb}
C {lab_pin.sym} 2120 2240 0 0 {name=l112 lab=gnd}
T {keeps Q3CB Vce below 1.4 V} 2190 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CRC1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l113 lab=ref_cb}
C {lab_pin.sym} 2100 2430 0 0 {name=l114 lab=zcb}
T {CRC1 and CRC2, 7.5 pF, dominant pole of the vcb loop} 2190 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2560 0 0 {name=CRC2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2530 0 0 {name=l115 lab=ref_cb}
C {lab_pin.sym} 2100 2590 0 0 {name=l116 lab=zcb}
C {sg13g2_pr/rppd.sym} 1900 2480 0 0 {name=RZCB w=2e-6 l=1.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 2450 0 0 {name=l116b lab=zcb}
C {lab_pin.sym} 1900 2510 0 0 {name=l116c lab=gnd}
T {230 ohm: a zero near the crossover, 45 degrees of margin at ff_cold without a slower loop} 1690 2470 0 0 0.2 0.2 {}
T {feed current over this sets the slew of ref_cb} 2190 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2720 0 0 {name=QFCB1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2120 2690 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 2080 2720 0 1 {name=l118 lab=ref_cb}
C {lab_pin.sym} 2120 2750 0 0 {name=l119 lab=vcb}
C {lab_pin.sym} 2120 2720 0 0 {name=l120 lab=gnd}
T {two Nx=8 carry 8 mA average without high injection} 2190 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 2880 0 0 {name=QFCB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2120 2850 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 2080 2880 0 1 {name=l122 lab=ref_cb}
C {lab_pin.sym} 2120 2910 0 0 {name=l123 lab=vcb}
C {lab_pin.sym} 2120 2880 0 0 {name=l124 lab=gnd}
T {second half of the vcb follower} 2190 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3040 0 0 {name=RBCL w=4e-6 l=20.531e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3010 0 0 {name=l125 lab=vcb}
C {lab_pin.sym} 2100 3070 0 0 {name=l126 lab=gnd}
T {1 mA bleed, above the reverse CB base current} 2190 3020 0 0 0.2 0.2 {}
T {VCB DECOUPLING} 2740 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CVCB1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l127 lab=vcb}
C {lab_pin.sym} 2800 30 0 0 {name=l128 lab=gnd}
T {13 x 7.35 pF, droop below 50 mV per ON edge} 2890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 160 0 0 {name=CVCB2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 130 0 0 {name=l129 lab=vcb}
C {lab_pin.sym} 2800 190 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 320 0 0 {name=CVCB3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 290 0 0 {name=l131 lab=vcb}
C {lab_pin.sym} 2800 350 0 0 {name=l132 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 480 0 0 {name=CVCB4 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 450 0 0 {name=l133 lab=vcb}
C {lab_pin.sym} 2800 510 0 0 {name=l134 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 640 0 0 {name=CVCB5 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 610 0 0 {name=l135 lab=vcb}
C {lab_pin.sym} 2800 670 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=CVCB6 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l137 lab=vcb}
C {lab_pin.sym} 2800 830 0 0 {name=l138 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 960 0 0 {name=CVCB7 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 930 0 0 {name=l139 lab=vcb}
C {lab_pin.sym} 2800 990 0 0 {name=l140 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 1120 0 0 {name=CVCB8 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1090 0 0 {name=l141 lab=vcb}
C {lab_pin.sym} 2800 1150 0 0 {name=l142 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 1280 0 0 {name=CVCB9 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1250 0 0 {name=l143 lab=vcb}
C {lab_pin.sym} 2800 1310 0 0 {name=l144 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 1440 0 0 {name=CVCB10 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1410 0 0 {name=l145 lab=vcb}
C {lab_pin.sym} 2800 1470 0 0 {name=l146 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 1600 0 0 {name=CVCB11 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1570 0 0 {name=l147 lab=vcb}
C {lab_pin.sym} 2800 1630 0 0 {name=l148 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 1760 0 0 {name=CVCB12 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1730 0 0 {name=l149 lab=vcb}
C {lab_pin.sym} 2800 1790 0 0 {name=l150 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2800 1920 0 0 {name=CVCB13 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1890 0 0 {name=l151 lab=vcb}
C {lab_pin.sym} 2800 1950 0 0 {name=l152 lab=gnd}
C {capa.sym} 2800 2080 0 0 {name=CWVCB m=1 value=100f}
C {lab_pin.sym} 2800 2050 0 0 {name=l153 lab=vcb}
C {lab_pin.sym} 2800 2110 0 0 {name=l154 lab=gnd}
T {wire estimate} 2890 2060 0 0 0.2 0.2 {}
T {VCC_DRV REFERENCE} 3440 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MFDR l=0.5u w=140u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l155 lab=ref_dr}
C {lab_pin.sym} 3480 0 0 1 {name=l156 lab=pbias}
C {lab_pin.sym} 3520 -30 0 0 {name=l157 lab=vcc}
C {lab_pin.sym} 3520 0 0 0 {name=l158 lab=vcc}
T {14 x MPB, 0.35 mA, covers the follower base current at ss_hot} 3590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 160 0 0 {name=RADR w=0.5e-6 l=40.597e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 130 0 0 {name=l159 lab=ref_dr}
C {lab_pin.sym} 3500 190 0 0 {name=l160 lab=nb_dr}
T {66 uA into Q1DRA and Q1DRB} 3590 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 320 0 0 {name=Q1DRA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 290 0 0 {name=l161 lab=nb_dr}
C {lab_pin.sym} 3480 320 0 1 {name=l162 lab=nb_dr}
C {lab_pin.sym} 3520 350 0 0 {name=l163 lab=gnd}
C {lab_pin.sym} 3520 320 0 0 {name=l164 lab=gnd}
T {Q1DRA and Q1DRB at twice the current of Q2DRA to Q2DRD} 3590 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 480 0 0 {name=Q1DRB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 450 0 0 {name=l165 lab=nb_dr}
C {lab_pin.sym} 3480 480 0 1 {name=l166 lab=nb_dr}
C {lab_pin.sym} 3520 510 0 0 {name=l167 lab=gnd}
C {lab_pin.sym} 3520 480 0 0 {name=l168 lab=gnd}
T {density ratio 24, delta-Vbe 82 mV} 3590 460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 640 0 0 {name=Q2DRA model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 3520 610 0 0 {name=l169 lab=n2_dr}
C {lab_pin.sym} 3480 640 0 1 {name=l170 lab=nb_dr}
C {lab_pin.sym} 3520 670 0 0 {name=l171 lab=ep_dr}
C {lab_pin.sym} 3520 640 0 0 {name=l172 lab=gnd}
T {units in parallel average the Vbe mismatch} 3590 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 800 0 0 {name=Q2DRB model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 3520 770 0 0 {name=l173 lab=n2_dr}
C {lab_pin.sym} 3480 800 0 1 {name=l174 lab=nb_dr}
C {lab_pin.sym} 3520 830 0 0 {name=l175 lab=ep_dr}
C {lab_pin.sym} 3520 800 0 0 {name=l176 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3500 960 0 0 {name=Q2DRC model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 3520 930 0 0 {name=l177 lab=n2_dr}
C {lab_pin.sym} 3480 960 0 1 {name=l178 lab=nb_dr}
C {lab_pin.sym} 3520 990 0 0 {name=l179 lab=ep_dr}
C {lab_pin.sym} 3520 960 0 0 {name=l180 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3500 1120 0 0 {name=Q2DRD model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 3520 1090 0 0 {name=l181 lab=n2_dr}
C {lab_pin.sym} 3480 1120 0 1 {name=l182 lab=nb_dr}
C {lab_pin.sym} 3520 1150 0 0 {name=l183 lab=ep_dr}
C {lab_pin.sym} 3520 1120 0 0 {name=l184 lab=gnd}
C {sg13g2_pr/rppd.sym} 3500 1280 0 0 {name=RPDR w=0.5e-6 l=4.593e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1250 0 0 {name=l185 lab=ep_dr}
C {lab_pin.sym} 3500 1310 0 0 {name=l186 lab=gnd}
T {33 uA PTAT from the 82 mV delta-Vbe} 3590 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 1440 0 0 {name=DXDR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 1410 0 0 {name=l187 lab=ref_dr}
C {lab_pin.sym} 3480 1440 0 1 {name=l188 lab=ref_dr}
C {lab_pin.sym} 3520 1470 0 0 {name=l189 lab=x_dr}
C {lab_pin.sym} 3520 1440 0 0 {name=l190 lab=gnd}
T {second Vbe of ref_dr} 3590 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1600 0 0 {name=RBDR w=0.5e-6 l=38.651e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1570 0 0 {name=l191 lab=x_dr}
C {lab_pin.sym} 3500 1630 0 0 {name=l192 lab=n2_dr}
T {PTAT term, lowers vcc_drv when cold for feed headroom} 3590 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 1760 0 0 {name=Q3DR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 1730 0 0 {name=l193 lab=y_dr}
C {lab_pin.sym} 3480 1760 0 1 {name=l194 lab=n2_dr}
C {lab_pin.sym} 3520 1790 0 0 {name=l195 lab=gnd}
C {lab_pin.sym} 3520 1760 0 0 {name=l196 lab=gnd}
T {shunt, holds ref_dr at 2 Vbe plus the PTAT term} 3590 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 1920 0 0 {name=DYDR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 1890 0 0 {name=l197 lab=ref_dr}
C {lab_pin.sym} 3480 1920 0 1 {name=l198 lab=ref_dr}
C {lab_pin.sym} 3520 1950 0 0 {name=l199 lab=w_dr}
C {lab_pin.sym} 3520 1920 0 0 {name=l200 lab=gnd}
T {DYDR and DWDR keep Q3DR Vce below 1 V} 3590 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 2080 0 0 {name=DWDR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 2050 0 0 {name=l201 lab=w_dr}
C {lab_pin.sym} 3480 2080 0 1 {name=l202 lab=w_dr}
C {lab_pin.sym} 3520 2110 0 0 {name=l203 lab=y_dr}
C {lab_pin.sym} 3520 2080 0 0 {name=l204 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3500 2240 0 0 {name=CRDR model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 2210 0 0 {name=l205 lab=ref_dr}
C {lab_pin.sym} 3500 2270 0 0 {name=l206 lab=zdr}
C {sg13g2_pr/rppd.sym} 3300 2240 0 0 {name=RZDR w=4e-6 l=1.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 2210 0 0 {name=l206b lab=zdr}
C {lab_pin.sym} 3300 2270 0 0 {name=l206c lab=gnd}
T {115 ohm, the same zero for the shunt} 3090 2230 0 0 0.2 0.2 {}
T {5.4 pF, dominant pole of the shunt} 3590 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 2400 0 0 {name=QFD1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3520 2370 0 0 {name=l207 lab=vcc}
C {lab_pin.sym} 3480 2400 0 1 {name=l208 lab=ref_dr}
C {lab_pin.sym} 3520 2430 0 0 {name=l209 lab=vcc_drv}
C {lab_pin.sym} 3520 2400 0 0 {name=l210 lab=gnd}
T {QFD1 and QFD2 carry 15 mA, low Vbe keeps ref_dr below 2.3 V} 3590 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 2560 0 0 {name=QFD2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 3520 2530 0 0 {name=l211 lab=vcc}
C {lab_pin.sym} 3480 2560 0 1 {name=l212 lab=ref_dr}
C {lab_pin.sym} 3520 2590 0 0 {name=l213 lab=vcc_drv}
C {lab_pin.sym} 3520 2560 0 0 {name=l214 lab=gnd}
C {sg13g2_pr/rppd.sym} 3500 2720 0 0 {name=RBLD w=1e-6 l=34.552e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 2690 0 0 {name=l215 lab=vcc_drv}
C {lab_pin.sym} 3500 2750 0 0 {name=l216 lab=gnd}
T {0.15 mA bleed, defines vcc_drv with the driver off} 3590 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 2880 0 0 {name=CVD model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 2850 0 0 {name=l217 lab=vcc_drv}
C {lab_pin.sym} 3500 2910 0 0 {name=l218 lab=gnd}
T {7.35 pF, local decoupling of the follower} 3590 2860 0 0 0.2 0.2 {}
C {capa.sym} 3500 3040 0 0 {name=CWVD m=1 value=30f}
C {lab_pin.sym} 3500 3010 0 0 {name=l219 lab=vcc_drv}
C {lab_pin.sym} 3500 3070 0 0 {name=l220 lab=gnd}
T {wire estimate} 3590 3020 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=i_trim}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vb_pa}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vb_drv}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcc_drv}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vcb}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vcc_pa}
C {iopin.sym} -300 220 0 0 {name=p9 lab=vcc}
C {iopin.sym} -300 240 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -400 760 0 0 {name=CSR model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 730 0 0 {name=l90 lab=vcc}
C {lab_pin.sym} -400 790 0 0 {name=l91 lab=sense_ref}
T {2.4 pF holds the pair's gates to vcc, so the sensed edge cannot pull them through Cgs, a doublet near 60 MHz} -310 750 0 0 0.2 0.2 {}
