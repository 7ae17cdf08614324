v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum size leaks least} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail switch, 0.1 mV drop} 860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=NT0}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 bias units, 0.4 uA, saturated at 0.1 V} 1260 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=NT0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=NT}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=1u w=9.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {own well, weak inversion, 1.225 x M6 so both trips sit 6 mV below INP (n UT ln 1.225)} 1660 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=NT}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=A}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=NT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same finger count as M5} 2060 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=NT}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=B}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=NT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=1.68u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load, 1 um2 for offset} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=A}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=A}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=SA}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M8 l=1.68u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load, 1 um2 for offset} 460 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=B}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=B}
C {lab_pin.sym} 420 290 0 0 {name=l31 lab=SB}
C {lab_pin.sym} 420 260 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M9 l=1u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorter than the diode, so that the hysteresis holds 13 to 17 mV over corners} 860 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=A}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=B}
C {lab_pin.sym} 820 290 0 0 {name=l35 lab=SC}
C {lab_pin.sym} 820 260 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M10 l=1u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=B}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=A}
C {lab_pin.sym} 1220 290 0 0 {name=l39 lab=SD}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R1 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=11 m=1}
T {186 kohm, degeneration sets the current ratios} 1660 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 230 0 0 {name=l41 lab=SA}
C {lab_pin.sym} 1600 290 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 260 0 0 {name=R2 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=11 m=1}
C {lab_pin.sym} 2000 230 0 0 {name=l43 lab=SB}
C {lab_pin.sym} 2000 290 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3 w=0.5u l=32u model=rppd body=VSS spiceprefix=X b=7 m=1}
T {134 kohm, R / 1.4} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 0 {name=l45 lab=SC}
C {lab_pin.sym} 0 550 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 520 0 0 {name=R4 w=0.5u l=32u model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 400 490 0 0 {name=l47 lab=SD}
C {lab_pin.sym} 400 550 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M11 l=1.4u w=0.175u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.35 x the diode W/L on A} 860 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 490 0 0 {name=l49 lab=NM}
C {lab_pin.sym} 780 520 0 0 {name=l50 lab=A}
C {lab_pin.sym} 820 550 0 0 {name=l51 lab=SE}
C {lab_pin.sym} 820 520 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=M12 l=1.4u w=0.175u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.35 x the diode W/L on B} 1260 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 1180 520 0 0 {name=l54 lab=B}
C {lab_pin.sym} 1220 550 0 0 {name=l55 lab=SF}
C {lab_pin.sym} 1220 520 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R5 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=33 m=1}
T {536 kohm, R / 0.35} 1660 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 490 0 0 {name=l57 lab=SE}
C {lab_pin.sym} 1600 550 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 520 0 0 {name=R6 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=33 m=1}
C {lab_pin.sym} 2000 490 0 0 {name=l59 lab=SF}
C {lab_pin.sym} 2000 550 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M13 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small PMOS mirror, fast gate node} 60 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=VIN}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=NM}
C {lab_pin.sym} 20 810 0 0 {name=l63 lab=NM}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M14 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 380 780 0 0 {name=l66 lab=NM}
C {lab_pin.sym} 420 810 0 0 {name=l67 lab=Y}
C {lab_pin.sym} 420 780 0 0 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {OUT low while disabled} 860 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 750 0 0 {name=l69 lab=VIN}
C {lab_pin.sym} 780 780 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 820 810 0 0 {name=l71 lab=Y}
C {lab_pin.sym} 820 780 0 0 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter} 1260 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 0 {name=l73 lab=VIN}
C {lab_pin.sym} 1180 780 0 0 {name=l74 lab=Y}
C {lab_pin.sym} 1220 810 0 0 {name=l75 lab=OUT}
C {lab_pin.sym} 1220 780 0 0 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 1580 780 0 0 {name=l78 lab=Y}
C {lab_pin.sym} 1620 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 780 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {decision node wiring} 2060 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 750 0 0 {name=l81 lab=A}
C {lab_pin.sym} 2000 810 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
T {decision node wiring} 60 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1010 0 0 {name=l83 lab=B}
C {lab_pin.sym} 0 1070 0 0 {name=l84 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -260 0 0 {name=p7 lab=OUT}
