v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch : constant-gm bias, start-up and power-down} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -100 0 0 {name=port0 lab=EN}
C {opin.sym} 120 -100 0 0 {name=port1 lab=VBPA}
C {opin.sym} 240 -100 0 0 {name=port2 lab=VBPCA}
C {opin.sym} 360 -100 0 0 {name=port3 lab=VBNA}
C {opin.sym} 480 -100 0 0 {name=port4 lab=VBNCA}
C {opin.sym} 960 -100 0 0 {name=port12 lab=VBNSA}
C {opin.sym} 120 -60 0 0 {name=port8 lab=VBPB}
C {opin.sym} 240 -60 0 0 {name=port9 lab=VBPCB}
C {opin.sym} 360 -60 0 0 {name=port10 lab=VBNB}
C {opin.sym} 480 -60 0 0 {name=port11 lab=VBNCB}
C {opin.sym} 960 -60 0 0 {name=port13 lab=VBNSB}
C {opin.sym} 600 -100 0 0 {name=port5 lab=VCMI}
C {iopin.sym} 720 -100 0 0 {name=port6 lab=VDD}
C {iopin.sym} 840 -100 0 0 {name=port7 lab=VSS}
T {Enable inverter} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 230 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 80 200 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {logic inverter, drives only gates} 150 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {logic inverter, drives only gates} 550 245 0 0 0.2 0.2 {}
T {Beta multiplier, K = 4} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MP1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 530 0 1 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} 80 500 0 0 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 500 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {long L for mirror accuracy at any VDS} 150 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 530 0 1 {name=l14 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 500 0 0 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {diode of the core mirror} 550 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l17 sig_type=std_logic lab=NG}
C {lab_pin.sym} 920 530 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l19 sig_type=std_logic lab=NG}
C {lab_pin.sym} 920 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit device, about 10 uA at typical} 950 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l21 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1320 530 0 1 {name=l22 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1280 500 0 0 {name=l23 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1320 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {K = 4 times MN1} 1350 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 500 0 0 {name=R1 w=1u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 470 0 1 {name=l25 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1700 530 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {about 7.4 kohm, sets 10 uA at typical} 1750 545 0 0 0.2 0.2 {}
T {Core mirrors} 0 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MP3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 830 0 1 {name=l28 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 80 800 0 0 {name=l29 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 800 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {feeds the VBN reference} 150 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MP4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 830 0 1 {name=l32 sig_type=std_logic lab=VBNCA}
C {lab_pin.sym} 480 800 0 0 {name=l33 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 800 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {feeds the VBNC generator} 550 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l35 sig_type=std_logic lab=VBPCA}
C {lab_pin.sym} 920 830 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l37 sig_type=std_logic lab=NG}
C {lab_pin.sym} 920 800 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {feeds the VBPC generator} 950 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MN6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l39 sig_type=std_logic lab=VBPA}
C {lab_pin.sym} 1320 830 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l41 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1320 800 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {feeds the VBP reference} 1350 845 0 0 0.2 0.2 {}
T {VBN reference, cascoded as in the OTA} 0 940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MNC l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l43 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 120 1130 0 1 {name=l44 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 80 1100 0 0 {name=l45 sig_type=std_logic lab=VBNCA}
C {lab_pin.sym} 120 1100 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {same density as the OTA cascodes} 150 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=MNB l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l47 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 520 1130 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1100 0 0 {name=l49 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 520 1100 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {unit of the OTA followers and booster tails} 550 1145 0 0 0.2 0.2 {}
T {VBNC generator, wide swing} 0 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MND l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l51 sig_type=std_logic lab=VBNCA}
C {lab_pin.sym} 120 1430 0 1 {name=l52 sig_type=std_logic lab=NR}
C {lab_pin.sym} 80 1400 0 0 {name=l53 sig_type=std_logic lab=VBNCA}
C {lab_pin.sym} 120 1400 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {VGS of a cascode at unit density} 150 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1400 0 0 {name=R2 w=1u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1370 0 1 {name=l55 sig_type=std_logic lab=NR}
C {lab_pin.sym} 500 1430 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {I R sets the sink VDS, tracks overdrive} 550 1445 0 0 0.2 0.2 {}
T {VBPC generator, wide swing} 0 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 1700 0 0 {name=R3 w=1u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1670 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1730 0 1 {name=l58 sig_type=std_logic lab=PR1}
T {I R sets the top PMOS VSD} 150 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1700 0 0 {name=MPD l=0.3u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l59 sig_type=std_logic lab=PR1}
C {lab_pin.sym} 520 1730 0 1 {name=l60 sig_type=std_logic lab=VBPCA}
C {lab_pin.sym} 480 1700 0 0 {name=l61 sig_type=std_logic lab=VBPCA}
C {lab_pin.sym} 520 1700 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {VSG of a PMOS cascode at unit density} 550 1745 0 0 0.2 0.2 {}
T {VBP reference, cascoded as in the OTA} 0 1840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=MPC l=0.3u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 1 {name=l63 sig_type=std_logic lab=PP1}
C {lab_pin.sym} 120 2030 0 1 {name=l64 sig_type=std_logic lab=VBPA}
C {lab_pin.sym} 80 2000 0 0 {name=l65 sig_type=std_logic lab=VBPCA}
C {lab_pin.sym} 120 2000 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {same density as the OTA PMOS cascodes} 150 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MPB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2030 0 1 {name=l68 sig_type=std_logic lab=PP1}
C {lab_pin.sym} 480 2000 0 0 {name=l69 sig_type=std_logic lab=VBPA}
C {lab_pin.sym} 520 2000 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {unit of the OTA PMOS sources} 550 2045 0 0 0.2 0.2 {}
T {Start-up} 0 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2300 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2330 0 1 {name=l72 sig_type=std_logic lab=SU}
C {lab_pin.sym} 80 2300 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 2300 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {weak pull-up, under 1 uA when running} 150 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=MS2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l75 sig_type=std_logic lab=SU}
C {lab_pin.sym} 520 2330 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2300 0 0 {name=l77 sig_type=std_logic lab=NG}
C {lab_pin.sym} 520 2300 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {pulls SU low once NG is up} 550 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l79 sig_type=std_logic lab=PG}
C {lab_pin.sym} 920 2330 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2300 0 0 {name=l81 sig_type=std_logic lab=SU}
C {lab_pin.sym} 920 2300 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {kicks current into the core} 950 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2300 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2270 0 1 {name=l83 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1320 2330 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2300 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 2300 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {holds the kick off in power-down} 1350 2345 0 0 0.2 0.2 {}
T {Power-down clamps} 0 2440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2600 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2570 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2630 0 1 {name=l88 sig_type=std_logic lab=PG}
C {lab_pin.sym} 80 2600 0 0 {name=l89 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 2600 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {core off} 150 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2600 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 2630 0 1 {name=l92 sig_type=std_logic lab=VBPA}
C {lab_pin.sym} 480 2600 0 0 {name=l93 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 2600 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {VBP to its off rail} 550 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2630 0 1 {name=l96 sig_type=std_logic lab=VBPCA}
C {lab_pin.sym} 880 2600 0 0 {name=l97 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 2600 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {VBPC to its off rail} 950 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l99 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1320 2630 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2600 0 0 {name=l101 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 2600 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {core off} 1350 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2600 0 0 {name=MO5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 1 {name=l103 sig_type=std_logic lab=VBNA}
C {lab_pin.sym} 1720 2630 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 2600 0 0 {name=l105 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1720 2600 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {VBN to its off rail} 1750 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MO6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l107 sig_type=std_logic lab=VBNCA}
C {lab_pin.sym} 2120 2630 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 2600 0 0 {name=l109 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 2600 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {VBNC to its off rail} 2150 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2900 0 0 {name=MO7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2870 0 1 {name=l111 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 120 2930 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2900 0 0 {name=l113 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 2900 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {VCMI to its off rail} 150 2945 0 0 0.2 0.2 {}
T {VCMI divider, about VDD / 4} 0 3040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3200 0 0 {name=MH1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3170 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 3230 0 1 {name=l116 sig_type=std_logic lab=DT}
C {lab_pin.sym} 80 3200 0 0 {name=l117 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 3200 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {header, opens the divider in power-down} 150 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 3200 0 0 {name=R4 w=1u l=81u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 3170 0 1 {name=l119 sig_type=std_logic lab=DT}
C {lab_pin.sym} 500 3230 0 1 {name=l120 sig_type=std_logic lab=VCMI}
T {top of the 3:1 divider} 550 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3200 0 0 {name=R5 w=1u l=27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 3170 0 1 {name=l121 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 900 3230 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {about 6 kohm, 40 uA at typical} 950 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 3200 0 0 {name=C1 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 3170 0 1 {name=l123 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1300 3230 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {seven units, about 7 pF: each boosted bottom-plate gate draws its charge from VCMI} 1350 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 3400 0 0 {name=C2 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 3370 0 1 {name=l304 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1700 3430 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 3400 0 0 {name=C3 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3370 0 1 {name=l306 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2100 3430 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2500 3400 0 0 {name=C4 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 3370 0 1 {name=l308 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2500 3430 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 3400 0 0 {name=C5 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 3370 0 1 {name=l310 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2900 3430 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3300 3400 0 0 {name=C6 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 3370 0 1 {name=l312 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 3300 3430 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3700 3400 0 0 {name=C7 model=cap_cmim w=25.7u l=25.7u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 3370 0 1 {name=l314 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 3700 3430 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {Channel B bias lines, the four generators again} 4400 640 0 0 0.4 0.4 {}
T {each channel has its own bias lines, so one channel's phase changes do not move the other's currents} 4400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 800 0 0 {name=MP3B l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 770 0 1 {name=l27b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 830 0 1 {name=l28b sig_type=std_logic lab=VBNB}
C {lab_pin.sym} 4480 800 0 0 {name=l29b sig_type=std_logic lab=PG}
C {lab_pin.sym} 4520 800 0 1 {name=l30b sig_type=std_logic lab=VDD}
T {as MP3, for channel B} 4550 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 800 0 0 {name=MP4B l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 770 0 1 {name=l31b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 830 0 1 {name=l32b sig_type=std_logic lab=VBNCB}
C {lab_pin.sym} 4880 800 0 0 {name=l33b sig_type=std_logic lab=PG}
C {lab_pin.sym} 4920 800 0 1 {name=l34b sig_type=std_logic lab=VDD}
T {as MP4, for channel B} 4950 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 800 0 0 {name=MN5B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 770 0 1 {name=l35b sig_type=std_logic lab=VBPCB}
C {lab_pin.sym} 5320 830 0 1 {name=l36b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5280 800 0 0 {name=l37b sig_type=std_logic lab=NG}
C {lab_pin.sym} 5320 800 0 1 {name=l38b sig_type=std_logic lab=VSS}
T {as MN5, for channel B} 5350 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 800 0 0 {name=MN6B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 770 0 1 {name=l39b sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 5720 830 0 1 {name=l40b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5680 800 0 0 {name=l41b sig_type=std_logic lab=NG}
C {lab_pin.sym} 5720 800 0 1 {name=l42b sig_type=std_logic lab=VSS}
T {as MN6, for channel B} 5750 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1100 0 0 {name=MNCB l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1070 0 1 {name=l43b sig_type=std_logic lab=VBNB}
C {lab_pin.sym} 4520 1130 0 1 {name=l44b sig_type=std_logic lab=NB1B}
C {lab_pin.sym} 4480 1100 0 0 {name=l45b sig_type=std_logic lab=VBNCB}
C {lab_pin.sym} 4520 1100 0 1 {name=l46b sig_type=std_logic lab=VSS}
T {as MNC, for channel B} 4550 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1100 0 0 {name=MNBB l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1070 0 1 {name=l47b sig_type=std_logic lab=NB1B}
C {lab_pin.sym} 4920 1130 0 1 {name=l48b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4880 1100 0 0 {name=l49b sig_type=std_logic lab=VBNB}
C {lab_pin.sym} 4920 1100 0 1 {name=l50b sig_type=std_logic lab=VSS}
T {as MNB, for channel B} 4950 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1400 0 0 {name=MNDB l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1370 0 1 {name=l51b sig_type=std_logic lab=VBNCB}
C {lab_pin.sym} 4520 1430 0 1 {name=l52b sig_type=std_logic lab=NRB}
C {lab_pin.sym} 4480 1400 0 0 {name=l53b sig_type=std_logic lab=VBNCB}
C {lab_pin.sym} 4520 1400 0 1 {name=l54b sig_type=std_logic lab=VSS}
T {as MND, for channel B} 4550 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 1400 0 0 {name=R2B w=1u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4900 1370 0 1 {name=l55b sig_type=std_logic lab=NRB}
C {lab_pin.sym} 4900 1430 0 1 {name=l56b sig_type=std_logic lab=VSS}
T {as R2, for channel B} 4950 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 1700 0 0 {name=R3B w=1u l=55u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 1670 0 1 {name=l57b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4500 1730 0 1 {name=l58b sig_type=std_logic lab=PR1B}
T {as R3, for channel B} 4550 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1700 0 0 {name=MPDB l=0.3u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1670 0 1 {name=l59b sig_type=std_logic lab=PR1B}
C {lab_pin.sym} 4920 1730 0 1 {name=l60b sig_type=std_logic lab=VBPCB}
C {lab_pin.sym} 4880 1700 0 0 {name=l61b sig_type=std_logic lab=VBPCB}
C {lab_pin.sym} 4920 1700 0 1 {name=l62b sig_type=std_logic lab=VDD}
T {as MPD, for channel B} 4950 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 2000 0 0 {name=MPCB l=0.3u w=6.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1970 0 1 {name=l63b sig_type=std_logic lab=PP1B}
C {lab_pin.sym} 4520 2030 0 1 {name=l64b sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 4480 2000 0 0 {name=l65b sig_type=std_logic lab=VBPCB}
C {lab_pin.sym} 4520 2000 0 1 {name=l66b sig_type=std_logic lab=VDD}
T {as MPC, for channel B} 4550 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2000 0 0 {name=MPBB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 1970 0 1 {name=l67b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 2030 0 1 {name=l68b sig_type=std_logic lab=PP1B}
C {lab_pin.sym} 4880 2000 0 0 {name=l69b sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 4920 2000 0 1 {name=l70b sig_type=std_logic lab=VDD}
T {as MPB, for channel B} 4950 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2600 0 0 {name=MO2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 2570 0 1 {name=l91b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 2630 0 1 {name=l92b sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 4880 2600 0 0 {name=l93b sig_type=std_logic lab=EN}
C {lab_pin.sym} 4920 2600 0 1 {name=l94b sig_type=std_logic lab=VDD}
T {as MO2, for channel B} 4950 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 2600 0 0 {name=MO3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 2570 0 1 {name=l95b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5320 2630 0 1 {name=l96b sig_type=std_logic lab=VBPCB}
C {lab_pin.sym} 5280 2600 0 0 {name=l97b sig_type=std_logic lab=EN}
C {lab_pin.sym} 5320 2600 0 1 {name=l98b sig_type=std_logic lab=VDD}
T {as MO3, for channel B} 5350 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 2600 0 0 {name=MO5B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 2570 0 1 {name=l103b sig_type=std_logic lab=VBNB}
C {lab_pin.sym} 6120 2630 0 1 {name=l104b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6080 2600 0 0 {name=l105b sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6120 2600 0 1 {name=l106b sig_type=std_logic lab=VSS}
T {as MO5, for channel B} 6150 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 2600 0 0 {name=MO6B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6520 2570 0 1 {name=l107b sig_type=std_logic lab=VBNCB}
C {lab_pin.sym} 6520 2630 0 1 {name=l108b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6480 2600 0 0 {name=l109b sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6520 2600 0 1 {name=l110b sig_type=std_logic lab=VSS}
T {as MO6, for channel B} 6550 2645 0 0 0.2 0.2 {}
T {VBNS reference for the OTA sinks, cascoded as in the OTA} 0 3640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3800 0 0 {name=MP3S l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3770 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 3830 0 1 {name=l402 sig_type=std_logic lab=VBNSA}
C {lab_pin.sym} 80 3800 0 0 {name=l403 sig_type=std_logic lab=PG}
C {lab_pin.sym} 120 3800 0 1 {name=l404 sig_type=std_logic lab=VDD}
T {feeds the VBNS reference} 150 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3800 0 0 {name=MNCS l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3770 0 1 {name=l405 sig_type=std_logic lab=VBNSA}
C {lab_pin.sym} 520 3830 0 1 {name=l406 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 480 3800 0 0 {name=l407 sig_type=std_logic lab=VBNCA}
C {lab_pin.sym} 520 3800 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {same density as the OTA cascodes} 550 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3800 0 0 {name=MNBS l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3770 0 1 {name=l409 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 920 3830 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 3800 0 0 {name=l411 sig_type=std_logic lab=VBNSA}
C {lab_pin.sym} 920 3800 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {unit of the OTA sinks, L of 0.5 um against their offset} 950 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3800 0 0 {name=MO8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3770 0 1 {name=l413 sig_type=std_logic lab=VBNSA}
C {lab_pin.sym} 1320 3830 0 1 {name=l414 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3800 0 0 {name=l415 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 3800 0 1 {name=l416 sig_type=std_logic lab=VSS}
T {VBNS to its off rail} 1350 3845 0 0 0.2 0.2 {}
T {VBNS reference, channel B} 4400 3640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 3800 0 0 {name=MP3SB l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 3770 0 1 {name=l417 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 3830 0 1 {name=l418 sig_type=std_logic lab=VBNSB}
C {lab_pin.sym} 4480 3800 0 0 {name=l419 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4520 3800 0 1 {name=l420 sig_type=std_logic lab=VDD}
T {as MP3S, for channel B} 4550 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 3800 0 0 {name=MNCSB l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 3770 0 1 {name=l421 sig_type=std_logic lab=VBNSB}
C {lab_pin.sym} 4920 3830 0 1 {name=l422 sig_type=std_logic lab=NS1B}
C {lab_pin.sym} 4880 3800 0 0 {name=l423 sig_type=std_logic lab=VBNCB}
C {lab_pin.sym} 4920 3800 0 1 {name=l424 sig_type=std_logic lab=VSS}
T {as MNCS, for channel B} 4950 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 3800 0 0 {name=MNBSB l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 3770 0 1 {name=l425 sig_type=std_logic lab=NS1B}
C {lab_pin.sym} 5320 3830 0 1 {name=l426 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5280 3800 0 0 {name=l427 sig_type=std_logic lab=VBNSB}
C {lab_pin.sym} 5320 3800 0 1 {name=l428 sig_type=std_logic lab=VSS}
T {as MNBS, for channel B} 5350 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 3800 0 0 {name=MO8B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 3770 0 1 {name=l429 sig_type=std_logic lab=VBNSB}
C {lab_pin.sym} 5720 3830 0 1 {name=l430 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5680 3800 0 0 {name=l431 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5720 3800 0 1 {name=l432 sig_type=std_logic lab=VSS}
T {as MO8, for channel B} 5750 3845 0 0 0.2 0.2 {}
