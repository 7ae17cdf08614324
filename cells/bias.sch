v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum size leaks least} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PDB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit, weak inversion at I0 = 50 nA} 860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 units, bulk at VSS, so I0 R = UT ln 8} 1260 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=N4}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, VDS of M4 near that of M3} 1660 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=N5}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VC}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=N4}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {blocks M4 leakage in power-down} 2060 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=PDB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=N5}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=109 m=1}
T {1.16 Mohm, PTAT over rppd} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=NR}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias unit, W/L 4 for weak inversion} 460 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} 380 260 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 420 260 0 0 {name=l30 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias unit} 860 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 780 260 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 / 4} 1260 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 1180 260 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=VC}
C {lab_pin.sym} 1220 260 0 0 {name=l38 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two VGS for the cascode gates} 1660 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=VC}
C {lab_pin.sym} 1580 260 0 0 {name=l40 lab=VC}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=VC2}
C {lab_pin.sym} 1620 260 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l43 lab=VC2}
C {lab_pin.sym} 1980 260 0 0 {name=l44 lab=VC2}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2020 260 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M12 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 units, IREP = 0.1 uA} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=NC}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, NMOS DIBL would add 50%} 460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 0 {name=l51 lab=N12}
C {lab_pin.sym} 380 520 0 0 {name=l52 lab=VC}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=NC}
C {lab_pin.sym} 420 520 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {blocks leakage in power-down} 860 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 490 0 0 {name=l55 lab=VLP}
C {lab_pin.sym} 780 520 0 0 {name=l56 lab=PDB}
C {lab_pin.sym} 820 550 0 0 {name=l57 lab=N12}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {limiter unit, the contract geometry} 1260 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 0 {name=l59 lab=VIN}
C {lab_pin.sym} 1180 520 0 0 {name=l60 lab=VLP}
C {lab_pin.sym} 1220 550 0 0 {name=l61 lab=VLP}
C {lab_pin.sym} 1220 520 0 0 {name=l62 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF decoupling to VIN} 1660 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 490 0 0 {name=l63 lab=VLP}
C {lab_pin.sym} 1600 550 0 0 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamps VBP to VIN} 2060 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 490 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 1980 520 0 0 {name=l66 lab=PDB}
C {lab_pin.sym} 2020 550 0 0 {name=l67 lab=VBP}
C {lab_pin.sym} 2020 520 0 0 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamps VLP to VIN} 60 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=VIN}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=PDB}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=VLP}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps NB to VSS} 460 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 750 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 380 780 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 420 810 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 780 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VC, cascodes off} 860 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 750 0 0 {name=l77 lab=VC}
C {lab_pin.sym} 780 780 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 820 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 780 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up pull on VBP} 1260 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 1180 780 0 0 {name=l82 lab=ST}
C {lab_pin.sym} 1220 810 0 0 {name=l83 lab=NL}
C {lab_pin.sym} 1220 780 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M21 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limits the pull to a few I0, off in power-down} 1660 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 750 0 0 {name=l85 lab=NL}
C {lab_pin.sym} 1580 780 0 0 {name=l86 lab=PDB}
C {lab_pin.sym} 1620 810 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {arms ST in power-down} 2060 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 750 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} 1980 780 0 0 {name=l90 lab=PDB}
C {lab_pin.sym} 2020 810 0 0 {name=l91 lab=ST}
C {lab_pin.sym} 2020 780 0 0 {name=l92 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {arms ST on a supply ramp} 60 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1010 0 0 {name=l93 lab=ST}
C {lab_pin.sym} 0 1070 0 0 {name=l94 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=M23 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 units, disarms ST once current flows} 460 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1010 0 0 {name=l95 lab=ST}
C {lab_pin.sym} 380 1040 0 0 {name=l96 lab=NB}
C {lab_pin.sym} 420 1070 0 0 {name=l97 lab=NS}
C {lab_pin.sym} 420 1040 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {no disarm path in power-down} 860 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1010 0 0 {name=l99 lab=NS}
C {lab_pin.sym} 780 1040 0 0 {name=l100 lab=PDB}
C {lab_pin.sym} 820 1070 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 820 1040 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias unit charges CT at I0} 1260 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1010 0 0 {name=l103 lab=VIN}
C {lab_pin.sym} 1180 1040 0 0 {name=l104 lab=VBP}
C {lab_pin.sym} 1220 1070 0 0 {name=l105 lab=CT}
C {lab_pin.sym} 1220 1040 0 0 {name=l106 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=C3 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
T {254 fF, boost ends 1 to 2 us after the bias starts} 1660 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1010 0 0 {name=l107 lab=CT}
C {lab_pin.sym} 1600 1070 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {timer reset} 2060 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1010 0 0 {name=l109 lab=CT}
C {lab_pin.sym} 1980 1040 0 0 {name=l110 lab=PD}
C {lab_pin.sym} 2020 1070 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2020 1040 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BOOST = NOR of CT and PD} 60 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 0 {name=l113 lab=VIN}
C {lab_pin.sym} -20 1300 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 20 1330 0 0 {name=l115 lab=NX}
C {lab_pin.sym} 20 1300 0 0 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M28 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, limits the current while CT crosses} 460 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1270 0 0 {name=l117 lab=NX}
C {lab_pin.sym} 380 1300 0 0 {name=l118 lab=CT}
C {lab_pin.sym} 420 1330 0 0 {name=l119 lab=BOOST}
C {lab_pin.sym} 420 1300 0 0 {name=l120 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M29 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l121 lab=BOOST}
C {lab_pin.sym} 780 1300 0 0 {name=l122 lab=CT}
C {lab_pin.sym} 820 1330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l125 lab=BOOST}
C {lab_pin.sym} 1180 1300 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 1220 1330 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l129 lab=VIN}
C {lab_pin.sym} 1580 1300 0 0 {name=l130 lab=BOOST}
C {lab_pin.sym} 1620 1330 0 0 {name=l131 lab=BOOSTB}
C {lab_pin.sym} 1620 1300 0 0 {name=l132 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l133 lab=BOOSTB}
C {lab_pin.sym} 1980 1300 0 0 {name=l134 lab=BOOST}
C {lab_pin.sym} 2020 1330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 1300 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M33 l=1u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {11 limiter units join the replica} 60 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=VIN}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=VLP}
C {lab_pin.sym} 20 1590 0 0 {name=l139 lab=NU}
C {lab_pin.sym} 20 1560 0 0 {name=l140 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost switch} 460 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 0 {name=l141 lab=NU}
C {lab_pin.sym} 380 1560 0 0 {name=l142 lab=BOOSTB}
C {lab_pin.sym} 420 1590 0 0 {name=l143 lab=VLP}
C {lab_pin.sym} 420 1560 0 0 {name=l144 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M35 l=2u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
T {22 units, 11 x IREP} 860 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1530 0 0 {name=l145 lab=NBC}
C {lab_pin.sym} 780 1560 0 0 {name=l146 lab=NB}
C {lab_pin.sym} 820 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 820 1560 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=M36 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode} 1260 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l149 lab=NBD}
C {lab_pin.sym} 1180 1560 0 0 {name=l150 lab=VC}
C {lab_pin.sym} 1220 1590 0 0 {name=l151 lab=NBC}
C {lab_pin.sym} 1220 1560 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {boost switch} 1660 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1530 0 0 {name=l153 lab=VLP}
C {lab_pin.sym} 1580 1560 0 0 {name=l154 lab=BOOST}
C {lab_pin.sym} 1620 1590 0 0 {name=l155 lab=NBD}
C {lab_pin.sym} 1620 1560 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 1560 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
T {VBP route to both comparators} 2060 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1530 0 0 {name=l157 lab=VBP}
C {lab_pin.sym} 2000 1590 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
T {VLP route to the power stage} 60 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1790 0 0 {name=l159 lab=VLP}
C {lab_pin.sym} 0 1850 0 0 {name=l160 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PD}
C {opin.sym} -400 -320 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -300 0 0 {name=p5 lab=VLP}
