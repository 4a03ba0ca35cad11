v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bottom_plate.sch : bottom-plate switches with a boosted gate
------------------------------------------------------------} 0 -200 0 0 0.4 0.4 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=XP}
C {opin.sym} -400 40 0 0 {name=p2 lab=XN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {opin.sym} -400 240 0 0 {name=p7 lab=G}
T {switches} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSWP l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {36 um: lag share and its supply move small at slow} -40 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MSWN l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same gate as MSWP, so both sides open together} 300 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MPRE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=BT}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {4 um holds BT at VCMI while G draws its charge, off before MBOT pulls BT down} 640 45 0 0 0.16 0.16 {}
T {boost capacitor} -40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=T}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=BT}
T {0.66 pF, boost ratio about 0.8 with both switch gates} -40 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=MCHG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=G}
C {lab_pin.sym} 360 230 0 1 {name=l17 sig_type=std_logic lab=T}
C {lab_pin.sym} 360 200 0 1 {name=l18 sig_type=std_logic lab=T}
T {recharges CB within the 6 ns hold} 300 245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 680 200 0 0 {name=CT model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l19 sig_type=std_logic lab=T}
C {lab_pin.sym} 680 230 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {top plate wire} 640 245 0 0 0.16 0.16 {}
T {gate drive} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MTOP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=XT}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=T}
T {G up within 0.5 ns at slow} -40 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l25 sig_type=std_logic lab=T}
C {lab_pin.sym} 320 400 0 0 {name=l26 sig_type=std_logic lab=G}
C {lab_pin.sym} 360 430 0 1 {name=l27 sig_type=std_logic lab=XT}
C {lab_pin.sym} 360 400 0 1 {name=l28 sig_type=std_logic lab=T}
T {holds MTOP off, weak so MXEN wins} 300 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=MXEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l29 sig_type=std_logic lab=XT}
C {lab_pin.sym} 660 400 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 700 430 0 1 {name=l31 sig_type=std_logic lab=BT}
C {lab_pin.sym} 700 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {starts MTOP as PB rises, while MBOT still holds BT} 640 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=MXG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l33 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1000 400 0 0 {name=l34 sig_type=std_logic lab=G}
C {lab_pin.sym} 1040 430 0 1 {name=l35 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1040 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeps MTOP on once boosted} 980 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 400 0 0 {name=MXO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 370 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 400 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1380 430 0 1 {name=l39 sig_type=std_logic lab=XT}
C {lab_pin.sym} 1380 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {turns MTOP off as soon as PB falls} 1320 445 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=CG model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l41 sig_type=std_logic lab=G}
C {lab_pin.sym} 1700 430 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {gate wire along both switches} 1660 445 0 0 0.16 0.16 {}
T {off state} -40 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MGC l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l45 sig_type=std_logic lab=GM}
C {lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {cascode, keeps MGD below VDD} -40 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 600 0 0 {name=MGD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 1 {name=l47 sig_type=std_logic lab=GM}
C {lab_pin.sym} 320 600 0 0 {name=l48 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 360 630 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {gate pull-down, its fall sets the sampling instant} 300 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=MBOT l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l51 sig_type=std_logic lab=BT}
C {lab_pin.sym} 660 600 0 0 {name=l52 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 700 630 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 600 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {BT falls with G, so T-G stays near VDD at the fall} 640 645 0 0 0.16 0.16 {}
T {enable inverter} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MENP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l56 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 830 0 1 {name=l57 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 20 800 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {PBN rise starts the gate pull-down} -40 845 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=MENN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l59 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 320 800 0 0 {name=l60 sig_type=std_logic lab=PB}
C {lab_pin.sym} 360 830 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 800 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {PBN fall releases G early in the PB edge} 300 845 0 0 0.16 0.16 {}
