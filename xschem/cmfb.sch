v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch : switched-capacitor CMFB with boosted switches} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -100 0 0 {name=port0 lab=OUTP}
C {ipin.sym} 120 -100 0 0 {name=port1 lab=OUTN}
C {ipin.sym} 240 -100 0 0 {name=port2 lab=VCM}
C {ipin.sym} 360 -100 0 0 {name=port3 lab=VBN}
C {opin.sym} 480 -100 0 0 {name=port4 lab=VCTRL}
C {ipin.sym} 600 -100 0 0 {name=port5 lab=PR}
C {ipin.sym} 720 -100 0 0 {name=port6 lab=PH}
C {ipin.sym} 840 -100 0 0 {name=port7 lab=RST}
C {iopin.sym} 960 -100 0 0 {name=port8 lab=VDD}
C {iopin.sym} 1080 -100 0 0 {name=port9 lab=VSS}
T {Phase buffers} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 230 0 1 {name=l2 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 80 200 0 0 {name=l3 sig_type=std_logic lab=PR}
C {lab_pin.sym} 120 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {logic inverter} 150 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l7 sig_type=std_logic lab=PR}
C {lab_pin.sym} 520 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {logic inverter} 550 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 230 0 1 {name=l10 sig_type=std_logic lab=PRD}
C {lab_pin.sym} 880 200 0 0 {name=l11 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 920 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the boost cap and MS4} 950 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l13 sig_type=std_logic lab=PRD}
C {lab_pin.sym} 1320 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l15 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 1320 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives the boost cap and MS4} 1350 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 230 0 1 {name=l18 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1680 200 0 0 {name=l19 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1720 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {logic inverter} 1750 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l21 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 2120 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 200 0 0 {name=l23 sig_type=std_logic lab=PH}
C {lab_pin.sym} 2120 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {logic inverter} 2150 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 530 0 1 {name=l26 sig_type=std_logic lab=PHD}
C {lab_pin.sym} 80 500 0 0 {name=l27 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 120 500 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {drives the boost cap and MS2} 150 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l29 sig_type=std_logic lab=PHD}
C {lab_pin.sym} 520 530 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 500 0 0 {name=l31 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 520 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives the boost cap and MS2} 550 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 530 0 1 {name=l34 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 880 500 0 0 {name=l35 sig_type=std_logic lab=RST}
C {lab_pin.sym} 920 500 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {logic inverter} 950 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l37 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 500 0 0 {name=l39 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1320 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {logic inverter} 1350 545 0 0 0.2 0.2 {}
T {Gate booster for PR, gate swings 0 to about VCM + VDD} 0 640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=CBR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l41 sig_type=std_logic lab=TR}
C {lab_pin.sym} 100 830 0 1 {name=l42 sig_type=std_logic lab=PRD}
T {about 0.1 pF, four times the gate load} 150 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MBR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l43 sig_type=std_logic lab=TR}
C {lab_pin.sym} 520 830 0 1 {name=l44 sig_type=std_logic lab=GR}
C {lab_pin.sym} 480 800 0 0 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 520 800 0 1 {name=l46 sig_type=std_logic lab=TR}
T {passes TR while it is above VCM} 550 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MBR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l47 sig_type=std_logic lab=TR}
C {lab_pin.sym} 920 830 0 1 {name=l48 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 800 0 0 {name=l49 sig_type=std_logic lab=TH}
C {lab_pin.sym} 920 800 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {precharges TR to VCM while PH is boosted} 950 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MBR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l51 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1320 830 0 1 {name=l52 sig_type=std_logic lab=ORR}
C {lab_pin.sym} 1280 800 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 800 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {cascode, keeps VDS under 1.45 V} 1350 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MBR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l55 sig_type=std_logic lab=ORR}
C {lab_pin.sym} 1720 830 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 800 0 0 {name=l57 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 1720 800 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {pulls the gate to VSS} 1750 845 0 0 0.2 0.2 {}
T {Gate booster for PH, gate swings 0 to about VCM + VDD} 0 940 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=CBH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 1 {name=l59 sig_type=std_logic lab=TH}
C {lab_pin.sym} 100 1130 0 1 {name=l60 sig_type=std_logic lab=PHD}
T {about 0.1 pF, four times the gate load} 150 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=MBH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l61 sig_type=std_logic lab=TH}
C {lab_pin.sym} 520 1130 0 1 {name=l62 sig_type=std_logic lab=GH}
C {lab_pin.sym} 480 1100 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 520 1100 0 1 {name=l64 sig_type=std_logic lab=TH}
T {passes TH while it is above VCM} 550 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MBH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l65 sig_type=std_logic lab=TH}
C {lab_pin.sym} 920 1130 0 1 {name=l66 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 1100 0 0 {name=l67 sig_type=std_logic lab=TR}
C {lab_pin.sym} 920 1100 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {precharges TH to VCM while PR is boosted} 950 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MBH3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l69 sig_type=std_logic lab=GH}
C {lab_pin.sym} 1320 1130 0 1 {name=l70 sig_type=std_logic lab=ORH}
C {lab_pin.sym} 1280 1100 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {cascode, keeps VDS under 1.45 V} 1350 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MBH4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l73 sig_type=std_logic lab=ORH}
C {lab_pin.sym} 1720 1130 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1100 0 0 {name=l75 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 1720 1100 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {pulls the gate to VSS} 1750 1145 0 0 0.2 0.2 {}
T {Sense capacitors, always across output and VCTRL} 0 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=C1P model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1370 0 1 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 1430 0 1 {name=l78 sig_type=std_logic lab=VCTRL}
T {60 fF, a fifth of the VCTRL gate load} 150 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1400 0 0 {name=C1N model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l79 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 1430 0 1 {name=l80 sig_type=std_logic lab=VCTRL}
T {60 fF, matched to C1P} 550 1445 0 0 0.2 0.2 {}
T {Refresh capacitors} 0 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1700 0 0 {name=C2P model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1670 0 1 {name=l81 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 100 1730 0 1 {name=l82 sig_type=std_logic lab=BOT}
T {120 fF, twice C1, so the CM error falls to a third each refresh} 150 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1700 0 0 {name=C2N model=cap_cmim w=8.9u l=8.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=l83 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 500 1730 0 1 {name=l84 sig_type=std_logic lab=BOT}
T {120 fF, matched to C2P} 550 1745 0 0 0.2 0.2 {}
T {Hold phase, C2 charged to VCM - VBN} 0 1840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2000 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 1 {name=l85 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 120 2030 0 1 {name=l86 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 80 2000 0 0 {name=l87 sig_type=std_logic lab=GH}
C {lab_pin.sym} 120 2000 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {boosted, conducts at VCM at slow} 150 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l89 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 520 2030 0 1 {name=l90 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 480 2000 0 0 {name=l91 sig_type=std_logic lab=GH}
C {lab_pin.sym} 520 2000 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {boosted, conducts at VCM at slow} 550 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l93 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 920 2030 0 1 {name=l94 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 2000 0 0 {name=l95 sig_type=std_logic lab=PHD}
C {lab_pin.sym} 920 2000 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {at VBN a plain gate has VGS above 0.6 V} 950 2045 0 0 0.2 0.2 {}
T {Track phase, C2 across output and VCTRL} 0 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2300 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l97 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 120 2330 0 1 {name=l98 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 2300 0 0 {name=l99 sig_type=std_logic lab=GR}
C {lab_pin.sym} 120 2300 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {boosted, outputs sit near VCM in track} 150 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=MS3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l101 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 520 2330 0 1 {name=l102 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 480 2300 0 0 {name=l103 sig_type=std_logic lab=GR}
C {lab_pin.sym} 520 2300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {boosted, outputs sit near VCM in track} 550 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l105 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 920 2330 0 1 {name=l106 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 880 2300 0 0 {name=l107 sig_type=std_logic lab=PRD}
C {lab_pin.sym} 920 2300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {at VCTRL a plain gate has VGS above 0.6 V} 950 2345 0 0 0.2 0.2 {}
T {Reset, VCTRL to VBN and C2 to its refresh charge} 0 2440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2600 0 0 {name=MX1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2570 0 1 {name=l109 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 120 2630 0 1 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 2600 0 0 {name=l111 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 2600 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {wide, VCTRL carries the sink gates} 150 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2600 0 0 {name=MX2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 2630 0 1 {name=l114 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 480 2600 0 0 {name=l115 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 520 2600 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {helps at fast where VBN is low} 550 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MX3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l117 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 920 2630 0 1 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 880 2600 0 0 {name=l119 sig_type=std_logic lab=RST}
C {lab_pin.sym} 920 2600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {C2 bottom plates} 950 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MX4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l121 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1320 2630 0 1 {name=l122 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1280 2600 0 0 {name=l123 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1320 2600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {slow at ss, RST lasts 100 ns} 1350 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2600 0 0 {name=MX5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 1 {name=l125 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1720 2630 0 1 {name=l126 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1680 2600 0 0 {name=l127 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1720 2600 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {completes the gate near VCM} 1750 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MX6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l129 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 2120 2630 0 1 {name=l130 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2080 2600 0 0 {name=l131 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2120 2600 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {slow at ss, RST lasts 100 ns} 2150 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2900 0 0 {name=MX7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2870 0 1 {name=l133 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 120 2930 0 1 {name=l134 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 80 2900 0 0 {name=l135 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 120 2900 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {completes the gate near VCM} 150 2945 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 3040 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 3200 0 0 {name=CWC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 3170 0 1 {name=l137 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 3230 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {VCTRL route to the OTA} 150 3245 0 0 0.2 0.2 {}
