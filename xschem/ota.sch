v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch : gain-boosted folded-cascode OTA, PMOS input} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -100 0 0 {name=port0 lab=INP}
C {ipin.sym} 120 -100 0 0 {name=port1 lab=INN}
C {opin.sym} 240 -100 0 0 {name=port2 lab=OUTP}
C {opin.sym} 360 -100 0 0 {name=port3 lab=OUTN}
C {ipin.sym} 480 -100 0 0 {name=port4 lab=VCTRL}
C {ipin.sym} 600 -100 0 0 {name=port5 lab=VBP}
C {ipin.sym} 720 -100 0 0 {name=port6 lab=VBPC}
C {ipin.sym} 840 -100 0 0 {name=port7 lab=VBN}
C {ipin.sym} 960 -100 0 0 {name=port8 lab=VBNC}
C {ipin.sym} 1320 -100 0 0 {name=port11 lab=VBNS}
C {iopin.sym} 1080 -100 0 0 {name=port9 lab=VDD}
C {iopin.sym} 1200 -100 0 0 {name=port10 lab=VSS}
T {Tail and input pair} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MT l=0.5u w=420u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 230 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {42 units, about 0.5 mA at typical, slews 0.25 V in under 1 ns} 150 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MI1 l=0.18u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=XN}
C {lab_pin.sym} 480 200 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 200 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {L of 0.18 um, since the 2 nm length spread at minimum L set the offset at fast} 550 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MI2 l=0.18u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 230 0 1 {name=l10 sig_type=std_logic lab=XP}
C {lab_pin.sym} 880 200 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 200 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {matched to MI1, bulk on source for headroom at slow} 950 245 0 0 0.2 0.2 {}
T {Sinks, two thirds on VBN and one third on VCTRL} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MS1 l=0.5u w=244.2u ng=37 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l13 sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 530 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 500 0 0 {name=l15 sig_type=std_logic lab=VBNS}
C {lab_pin.sym} 120 500 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {37 units of the VBNS line, L of 0.5 um against offset} 150 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS2 l=0.3u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 520 530 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 500 0 0 {name=l19 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 520 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {18 units of the VBN line, CMFB share, at L of 0.3 um for a light VCTRL} 550 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MS3 l=0.5u w=244.2u ng=37 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 530 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l23 sig_type=std_logic lab=VBNS}
C {lab_pin.sym} 920 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matched to MS1} 950 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MS4 l=0.3u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1320 530 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 500 0 0 {name=l27 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1320 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matched to MS2} 1350 545 0 0 0.2 0.2 {}
T {NMOS cascodes, gate from the boost amplifiers} 0 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MC1 l=0.3u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 830 0 1 {name=l30 sig_type=std_logic lab=XP}
C {lab_pin.sym} 80 800 0 0 {name=l31 sig_type=std_logic lab=GP}
C {lab_pin.sym} 120 800 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit density, small Cgs on the folding node} 150 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MC2 l=0.3u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 830 0 1 {name=l34 sig_type=std_logic lab=XN}
C {lab_pin.sym} 480 800 0 0 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 520 800 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matched to MC1} 550 845 0 0 0.2 0.2 {}
T {PMOS sources and cascodes} 0 940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1100 0 0 {name=MU1 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1130 0 1 {name=l38 sig_type=std_logic lab=YP}
C {lab_pin.sym} 80 1100 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 1100 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {24 units, 0.29 mA output branch} 150 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=MU2 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1130 0 1 {name=l42 sig_type=std_logic lab=YN}
C {lab_pin.sym} 480 1100 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 1100 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {matched to MU1} 550 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MD1 l=0.3u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l45 sig_type=std_logic lab=YP}
C {lab_pin.sym} 920 1130 0 1 {name=l46 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 1100 0 0 {name=l47 sig_type=std_logic lab=HP}
C {lab_pin.sym} 920 1100 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {unit density of the bias PMOS cascode} 950 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=MD2 l=0.3u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l49 sig_type=std_logic lab=YN}
C {lab_pin.sym} 1320 1130 0 1 {name=l50 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1280 1100 0 0 {name=l51 sig_type=std_logic lab=HN}
C {lab_pin.sym} 1320 1100 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {matched to MD1} 1350 1145 0 0 0.2 0.2 {}
T {Replica of the NMOS stack, sets the folding-node target} 0 1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MRN1 l=0.5u w=8.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1430 0 1 {name=l54 sig_type=std_logic lab=REFNC}
C {lab_pin.sym} 80 1400 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 1400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {one NMOS unit of current} 150 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MRN2 l=0.3u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l57 sig_type=std_logic lab=REFNC}
C {lab_pin.sym} 520 1430 0 1 {name=l58 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 480 1400 0 0 {name=l59 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 520 1400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {narrower than a unit, lowers the folding node for room at fast} 550 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MRN3 l=0.5u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l61 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 1430 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1400 0 0 {name=l63 sig_type=std_logic lab=VBNS}
C {lab_pin.sym} 920 1400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {sink unit, REFN is its VDS} 950 1445 0 0 0.2 0.2 {}
T {Replica of the PMOS stack, sets the top-node target} 0 1540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1700 0 0 {name=MRP1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=l65 sig_type=std_logic lab=REFPC}
C {lab_pin.sym} 120 1730 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1700 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 1700 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {one NMOS unit of current} 150 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1700 0 0 {name=MRP2 l=0.3u w=5.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l69 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 520 1730 0 1 {name=l70 sig_type=std_logic lab=REFPC}
C {lab_pin.sym} 480 1700 0 0 {name=l71 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 520 1700 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {cascode at the MD1 density} 550 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1700 0 0 {name=MRP3 l=0.5u w=8.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1730 0 1 {name=l74 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 880 1700 0 0 {name=l75 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 1700 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {source at the MU1 density} 950 1745 0 0 0.2 0.2 {}
T {PMOS followers, lift the folding nodes for the NMOS-input boosters} 0 1840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=MG1 l=0.5u w=25.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2030 0 1 {name=l78 sig_type=std_logic lab=XSP}
C {lab_pin.sym} 80 2000 0 0 {name=l79 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 2000 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {three units, 30 uA, follower pole above 1 GHz} 150 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MG2 l=0.26u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l81 sig_type=std_logic lab=XSP}
C {lab_pin.sym} 520 2030 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2000 0 0 {name=l83 sig_type=std_logic lab=XP}
C {lab_pin.sym} 520 2000 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {72 um at L of 0.26 um, a small shift and a small offset} 550 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MG3 l=0.5u w=25.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2030 0 1 {name=l86 sig_type=std_logic lab=XSN}
C {lab_pin.sym} 880 2000 0 0 {name=l87 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 2000 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {matched to MG1} 950 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MG4 l=0.26u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l89 sig_type=std_logic lab=XSN}
C {lab_pin.sym} 1320 2030 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2000 0 0 {name=l91 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1320 2000 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {matched to MG2} 1350 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2000 0 0 {name=MG5 l=0.5u w=25.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 2030 0 1 {name=l94 sig_type=std_logic lab=REFNS}
C {lab_pin.sym} 1680 2000 0 0 {name=l95 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1720 2000 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {matched to MG1, same density as the signal followers} 1750 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=MG6 l=0.26u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l97 sig_type=std_logic lab=REFNS}
C {lab_pin.sym} 2120 2030 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 2000 0 0 {name=l99 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 2120 2000 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {same shift for the reference} 2150 2045 0 0 0.2 0.2 {}
T {NMOS-side boosters} 0 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2300 0 0 {name=MAN1 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2270 0 1 {name=l101 sig_type=std_logic lab=ANTP}
C {lab_pin.sym} 120 2330 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2300 0 0 {name=l103 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 2300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {three units, 33 uA; five units left no operating point at fast} 150 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=MAN2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l105 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 520 2330 0 1 {name=l106 sig_type=std_logic lab=ANTP}
C {lab_pin.sym} 480 2300 0 0 {name=l107 sig_type=std_logic lab=XSP}
C {lab_pin.sym} 520 2300 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {L of 1 um for booster gain; 16 um lowers its offset, which the sinks pass on at slow} 550 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=MAN3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l109 sig_type=std_logic lab=ANMP}
C {lab_pin.sym} 920 2330 0 1 {name=l110 sig_type=std_logic lab=ANTP}
C {lab_pin.sym} 880 2300 0 0 {name=l111 sig_type=std_logic lab=REFNS}
C {lab_pin.sym} 920 2300 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {matched to MAN2} 950 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2300 0 0 {name=MAN4 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2270 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 2330 0 1 {name=l114 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1280 2300 0 0 {name=l115 sig_type=std_logic lab=ANMP}
C {lab_pin.sym} 1320 2300 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {short L, the 1 um mirror pole cut the booster phase margin} 1350 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2300 0 0 {name=MAN5 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2270 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 2330 0 1 {name=l118 sig_type=std_logic lab=ANMP}
C {lab_pin.sym} 1680 2300 0 0 {name=l119 sig_type=std_logic lab=ANMP}
C {lab_pin.sym} 1720 2300 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {mirror diode, matched to MAN4} 1750 2345 0 0 0.2 0.2 {}
C {ammeter.sym} 2100 2300 0 0 {name=VGP savecurrent=false}
C {lab_pin.sym} 2100 2270 0 1 {name=l121 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2100 2330 0 1 {name=l122 sig_type=std_logic lab=GPB}
T {0 V, where the loop bench breaks this booster loop} 2150 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2300 0 0 {name=CGP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2270 0 1 {name=l221 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2500 2330 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {75 fF, the least MIM: narrows the booster and its noise, 78 deg} 2550 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2600 0 0 {name=MBN1 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2570 0 1 {name=l123 sig_type=std_logic lab=ANTN}
C {lab_pin.sym} 120 2630 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 2600 0 0 {name=l125 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 2600 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {matched to MAN1} 150 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=MBN2 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l127 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 520 2630 0 1 {name=l128 sig_type=std_logic lab=ANTN}
C {lab_pin.sym} 480 2600 0 0 {name=l129 sig_type=std_logic lab=XSN}
C {lab_pin.sym} 520 2600 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {matched to MAN2} 550 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MBN3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l131 sig_type=std_logic lab=ANMN}
C {lab_pin.sym} 920 2630 0 1 {name=l132 sig_type=std_logic lab=ANTN}
C {lab_pin.sym} 880 2600 0 0 {name=l133 sig_type=std_logic lab=REFNS}
C {lab_pin.sym} 920 2600 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {matched to MAN2} 950 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=MBN4 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 2630 0 1 {name=l136 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1280 2600 0 0 {name=l137 sig_type=std_logic lab=ANMN}
C {lab_pin.sym} 1320 2600 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {matched to MAN4} 1350 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2600 0 0 {name=MBN5 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2570 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 2630 0 1 {name=l140 sig_type=std_logic lab=ANMN}
C {lab_pin.sym} 1680 2600 0 0 {name=l141 sig_type=std_logic lab=ANMN}
C {lab_pin.sym} 1720 2600 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {mirror diode, matched to MAN4} 1750 2645 0 0 0.2 0.2 {}
C {ammeter.sym} 2100 2600 0 0 {name=VGN savecurrent=false}
C {lab_pin.sym} 2100 2570 0 1 {name=l143 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2100 2630 0 1 {name=l144 sig_type=std_logic lab=GNB}
T {0 V, where the loop bench breaks this booster loop} 2150 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2600 0 0 {name=CGN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2570 0 1 {name=l223 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2500 2630 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {matched to CGP} 2550 2645 0 0 0.2 0.2 {}
T {NMOS followers, lower the top nodes for the PMOS-side boosters} 0 2740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2900 0 0 {name=MF1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2870 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 2930 0 1 {name=l146 sig_type=std_logic lab=YSP}
C {lab_pin.sym} 80 2900 0 0 {name=l147 sig_type=std_logic lab=YP}
C {lab_pin.sym} 120 2900 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {follower, wide so the booster tail stays saturated at slow} 150 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2900 0 0 {name=MF2 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2870 0 1 {name=l149 sig_type=std_logic lab=YSP}
C {lab_pin.sym} 520 2930 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2900 0 0 {name=l151 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 2900 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {three units, 30 uA, follower pole above 1 GHz} 550 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2900 0 0 {name=MF3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2870 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2930 0 1 {name=l154 sig_type=std_logic lab=YSN}
C {lab_pin.sym} 880 2900 0 0 {name=l155 sig_type=std_logic lab=YN}
C {lab_pin.sym} 920 2900 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {matched to MF1} 950 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2900 0 0 {name=MF4 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2870 0 1 {name=l157 sig_type=std_logic lab=YSN}
C {lab_pin.sym} 1320 2930 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2900 0 0 {name=l159 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 2900 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {matched to MF2} 1350 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2900 0 0 {name=MF5 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2870 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 2930 0 1 {name=l162 sig_type=std_logic lab=REFPS}
C {lab_pin.sym} 1680 2900 0 0 {name=l163 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1720 2900 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {same shift for the reference} 1750 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2900 0 0 {name=MF6 l=0.3u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2870 0 1 {name=l165 sig_type=std_logic lab=REFPS}
C {lab_pin.sym} 2120 2930 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 2900 0 0 {name=l167 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 2900 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {matched to MF2, same density as the signal followers} 2150 2945 0 0 0.2 0.2 {}
T {PMOS-side boosters} 0 3040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3200 0 0 {name=MAP1 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3170 0 1 {name=l169 sig_type=std_logic lab=APTP}
C {lab_pin.sym} 120 3230 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 3200 0 0 {name=l171 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 3200 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {six units, booster UGF above 160 MHz at slow} 150 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3200 0 0 {name=MAP2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3170 0 1 {name=l173 sig_type=std_logic lab=HPB}
C {lab_pin.sym} 520 3230 0 1 {name=l174 sig_type=std_logic lab=APTP}
C {lab_pin.sym} 480 3200 0 0 {name=l175 sig_type=std_logic lab=YSP}
C {lab_pin.sym} 520 3200 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {wide, low VGS keeps the tail saturated at slow} 550 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3200 0 0 {name=MAP3 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l177 sig_type=std_logic lab=APMP}
C {lab_pin.sym} 920 3230 0 1 {name=l178 sig_type=std_logic lab=APTP}
C {lab_pin.sym} 880 3200 0 0 {name=l179 sig_type=std_logic lab=REFPS}
C {lab_pin.sym} 920 3200 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {matched to MAP2} 950 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3200 0 0 {name=MAP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3170 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 3230 0 1 {name=l182 sig_type=std_logic lab=HPB}
C {lab_pin.sym} 1280 3200 0 0 {name=l183 sig_type=std_logic lab=APMP}
C {lab_pin.sym} 1320 3200 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {short mirror, its pole above 1 GHz} 1350 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3200 0 0 {name=MAP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 3170 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 3230 0 1 {name=l186 sig_type=std_logic lab=APMP}
C {lab_pin.sym} 1680 3200 0 0 {name=l187 sig_type=std_logic lab=APMP}
C {lab_pin.sym} 1720 3200 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {mirror diode, matched to MAP4} 1750 3245 0 0 0.2 0.2 {}
C {ammeter.sym} 2100 3200 0 0 {name=VHP savecurrent=false}
C {lab_pin.sym} 2100 3170 0 1 {name=l189 sig_type=std_logic lab=HP}
C {lab_pin.sym} 2100 3230 0 1 {name=l190 sig_type=std_logic lab=HPB}
T {0 V, where the loop bench breaks this booster loop} 2150 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3500 0 0 {name=MBP1 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3470 0 1 {name=l191 sig_type=std_logic lab=APTN}
C {lab_pin.sym} 120 3530 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 3500 0 0 {name=l193 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 3500 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {matched to MAP1} 150 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3500 0 0 {name=MBP2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3470 0 1 {name=l195 sig_type=std_logic lab=HNB}
C {lab_pin.sym} 520 3530 0 1 {name=l196 sig_type=std_logic lab=APTN}
C {lab_pin.sym} 480 3500 0 0 {name=l197 sig_type=std_logic lab=YSN}
C {lab_pin.sym} 520 3500 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {matched to MAP2} 550 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3500 0 0 {name=MBP3 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3470 0 1 {name=l199 sig_type=std_logic lab=APMN}
C {lab_pin.sym} 920 3530 0 1 {name=l200 sig_type=std_logic lab=APTN}
C {lab_pin.sym} 880 3500 0 0 {name=l201 sig_type=std_logic lab=REFPS}
C {lab_pin.sym} 920 3500 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {matched to MAP2} 950 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3500 0 0 {name=MBP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3470 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 3530 0 1 {name=l204 sig_type=std_logic lab=HNB}
C {lab_pin.sym} 1280 3500 0 0 {name=l205 sig_type=std_logic lab=APMN}
C {lab_pin.sym} 1320 3500 0 1 {name=l206 sig_type=std_logic lab=VDD}
T {matched to MAP4} 1350 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3500 0 0 {name=MBP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 3470 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 3530 0 1 {name=l208 sig_type=std_logic lab=APMN}
C {lab_pin.sym} 1680 3500 0 0 {name=l209 sig_type=std_logic lab=APMN}
C {lab_pin.sym} 1720 3500 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {mirror diode, matched to MAP4} 1750 3545 0 0 0.2 0.2 {}
C {ammeter.sym} 2100 3500 0 0 {name=VHN savecurrent=false}
C {lab_pin.sym} 2100 3470 0 1 {name=l211 sig_type=std_logic lab=HN}
C {lab_pin.sym} 2100 3530 0 1 {name=l212 sig_type=std_logic lab=HNB}
T {0 V, where the loop bench breaks this booster loop} 2150 3545 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 3640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 3800 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 3770 0 1 {name=l213 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 100 3830 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {output route to the hold network} 150 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3800 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 3770 0 1 {name=l215 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 3830 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {output route to the hold network} 550 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3800 0 0 {name=CWIP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 3770 0 1 {name=l217 sig_type=std_logic lab=INP}
C {lab_pin.sym} 900 3830 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {input route from the sampling core} 950 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 3800 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 3770 0 1 {name=l219 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1300 3830 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {input route from the sampling core} 1350 3845 0 0 0.2 0.2 {}
