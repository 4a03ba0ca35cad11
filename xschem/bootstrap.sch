v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bootstrap.sch : constant-VGS bootstrapped NMOS switch
------------------------------------------------------------} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 40 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {switch} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {56 ohm at slow and 0.85 V, wider loses more boost than it gains} -40 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MIN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=BT}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {bottom plate follows VIN, also limits its dip} 300 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MPRE l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=BT}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {catches the bottom-plate dip, larger lifts BT before G} 640 45 0 0 0.16 0.16 {}
T {boost capacitor} -40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=T}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=BT}
T {0.73 pF: 56 ohm at slow and 0.85 V with the drawn loads, 23 um overstresses MGC at fast} -40 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=MCHG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=G}
C {lab_pin.sym} 360 230 0 1 {name=l17 sig_type=std_logic lab=T}
C {lab_pin.sym} 360 200 0 1 {name=l18 sig_type=std_logic lab=T}
T {recharges CB within the 6 ns off time} 300 245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 680 200 0 0 {name=CT model=cparasitic C=28f spiceprefix=X}
C {lab_pin.sym} 680 170 0 1 {name=l19 sig_type=std_logic lab=T}
C {lab_pin.sym} 680 230 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {top plate wire, 28 fF extracted} 640 245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1020 200 0 0 {name=CBT model=cparasitic C=44f spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l63 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1020 230 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {bottom plate wire, 44 fF extracted} 980 245 0 0 0.16 0.16 {}
T {gate drive} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MTOP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=T}
T {G within 0.6 ns at slow, wider lifts T-G past 1.45 V} -40 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l25 sig_type=std_logic lab=T}
C {lab_pin.sym} 320 400 0 0 {name=l26 sig_type=std_logic lab=G}
C {lab_pin.sym} 360 430 0 1 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 360 400 0 1 {name=l28 sig_type=std_logic lab=T}
T {holds MTOP off, weak so MXEN wins} 300 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=MXEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l29 sig_type=std_logic lab=XN}
C {lab_pin.sym} 660 400 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 700 430 0 1 {name=l31 sig_type=std_logic lab=BT}
C {lab_pin.sym} 700 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {starts MTOP, XN low before ENB falls} 640 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=MXG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1000 400 0 0 {name=l34 sig_type=std_logic lab=G}
C {lab_pin.sym} 1040 430 0 1 {name=l35 sig_type=std_logic lab=BT}
C {lab_pin.sym} 1040 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeps VGS of MTOP at VDD once boosted} 980 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MXO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {turns MTOP off as soon as EN falls} -40 645 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 340 600 0 0 {name=CG model=cparasitic C=41f spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l41 sig_type=std_logic lab=G}
C {lab_pin.sym} 340 630 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {gate wire along the cell, 41 fF extracted} 300 645 0 0 0.16 0.16 {}
T {off state} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MGC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l43 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 800 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l45 sig_type=std_logic lab=GM}
C {lab_pin.sym} 20 800 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {cascode, keeps MGD below VDD; 4 um lets G follow GM down, 3 um left 1.45 V across it} -40 845 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 0 {name=MGD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l47 sig_type=std_logic lab=GM}
C {lab_pin.sym} 320 800 0 0 {name=l48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 830 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 800 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {gate pull-down} 300 845 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 800 0 0 {name=MBOT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l51 sig_type=std_logic lab=BT}
C {lab_pin.sym} 660 800 0 0 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 700 830 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 800 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {bottom plate to VSS while off} 640 845 0 0 0.16 0.16 {}
T {enable inverter} -40 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MENP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l56 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1030 0 1 {name=l57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1000 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {ENB rise starts the pull-downs} -40 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1000 0 0 {name=MENN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 970 0 1 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 1000 0 0 {name=l60 sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 1030 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 1000 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {ENB fall releases G early in the EN edge} 300 1045 0 0 0.16 0.16 {}
