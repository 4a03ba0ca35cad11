v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sample_gate.sch : NOR of CLK and select, bottom-plate driver
------------------------------------------------------------} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=SEL}
C {opin.sym} -400 80 0 0 {name=p3 lab=PB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {NOR of CLK and SEL} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC l=0.15u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NX}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {sampling edge starts here, wide and above minimum L for delay matching} -40 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=NX}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {select only moves while CLK is high} 300 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=NM}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {on the supply side, so a blocked gate draws nothing from CLK} 640 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=NM}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1040 30 0 1 {name=l15 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {window opening, not timing critical} 980 45 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CNX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l17 sig_type=std_logic lab=NX}
C {lab_pin.sym} 0 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {wire to the first inverter} -40 245 0 0 0.16 0.16 {}
T {driver} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1 l=0.15u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=NX}
C {lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 400 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {skewed for a fast rise of N1, sized against 68 ps total delay} -40 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=NX}
C {lab_pin.sym} 360 430 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 400 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {window opening only} 300 445 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 680 400 0 0 {name=CN1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 370 0 1 {name=l27 sig_type=std_logic lab=N1}
C {lab_pin.sym} 680 430 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wire to the output stage} 640 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 400 0 0 {name=MN2 l=0.15u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l29 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1000 400 0 0 {name=l30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1040 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {PB fall 25 ps at typical into about 50 fF} 980 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {PB rise opens the bottom-plate switches} -40 645 0 0 0.16 0.16 {}
