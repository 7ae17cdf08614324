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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M12 l=2u w=4.04u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 units, IREP = 0.1 uA, 0.5% wider to offset the stacked replica} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=NC}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=M13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, holds the sink at the VDS of M3} 460 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 490 0 0 {name=l51 lab=N12}
C {lab_pin.sym} 380 520 0 0 {name=l52 lab=VCR}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=NC}
C {lab_pin.sym} 420 520 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {blocks leakage in power-down, 1 um for headroom at VLCR} 860 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 490 0 0 {name=l55 lab=VLCR}
C {lab_pin.sym} 780 520 0 0 {name=l56 lab=PDB}
C {lab_pin.sym} 820 550 0 0 {name=l57 lab=N12}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M15 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica: 8 in series of 8 limiter units, the current of one unit on 32 um2 for matching} 1260 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 490 0 0 {name=l59 lab=VIN}
C {lab_pin.sym} 1180 520 0 0 {name=l60 lab=VLP}
C {lab_pin.sym} 1220 550 0 0 {name=l61 lab=LR1}
C {lab_pin.sym} 1220 520 0 0 {name=l62 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {4.1 pF to VIN in four units, takes the limiter channel charge} 1660 450 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {600 fF, boost ends once VLP has slewed} 1660 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1010 0 0 {name=l107 lab=CT}
C {lab_pin.sym} 1600 1070 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {timer reset} 2060 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1010 0 0 {name=l109 lab=CT}
C {lab_pin.sym} 1980 1040 0 0 {name=l110 lab=PD}
C {lab_pin.sym} 2020 1070 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2020 1040 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BST = NOR of CT and PD, a slow edge} 60 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1270 0 0 {name=l113 lab=VIN}
C {lab_pin.sym} -20 1300 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 20 1330 0 0 {name=l115 lab=NX}
C {lab_pin.sym} 20 1300 0 0 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=M28 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, limits the current while CT crosses} 460 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1270 0 0 {name=l117 lab=NX}
C {lab_pin.sym} 380 1300 0 0 {name=l118 lab=CT}
C {lab_pin.sym} 420 1330 0 0 {name=l119 lab=BST}
C {lab_pin.sym} 420 1300 0 0 {name=l120 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M29 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l121 lab=BST}
C {lab_pin.sym} 780 1300 0 0 {name=l122 lab=CT}
C {lab_pin.sym} 820 1330 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l125 lab=BST}
C {lab_pin.sym} 1180 1300 0 0 {name=l126 lab=PD}
C {lab_pin.sym} 1220 1330 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l129 lab=VIN}
C {lab_pin.sym} 1580 1300 0 0 {name=l130 lab=BST}
C {lab_pin.sym} 1620 1330 0 0 {name=l131 lab=BOOSTB}
C {lab_pin.sym} 1620 1300 0 0 {name=l132 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l133 lab=BOOSTB}
C {lab_pin.sym} 1980 1300 0 0 {name=l134 lab=BST}
C {lab_pin.sym} 2020 1330 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 1300 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M33 l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 limiter units join the replica} 60 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=VIN}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=VLP}
C {lab_pin.sym} 20 1590 0 0 {name=l139 lab=NU}
C {lab_pin.sym} 20 1560 0 0 {name=l140 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost switch} 460 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1530 0 0 {name=l141 lab=NUC}
C {lab_pin.sym} 380 1560 0 0 {name=l142 lab=BOOSTB}
C {lab_pin.sym} 420 1590 0 0 {name=l143 lab=VLP}
C {lab_pin.sym} 420 1560 0 0 {name=l144 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=M35 l=2u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 units, 20 x IREP} 860 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1530 0 0 {name=l145 lab=NBC}
C {lab_pin.sym} 780 1560 0 0 {name=l146 lab=NBB}
C {lab_pin.sym} 820 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 820 1560 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=M36 l=0.75u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, wide so that the sink keeps its VDS at fast and 0.9 V} 1260 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l149 lab=NBD}
C {lab_pin.sym} 1180 1560 0 0 {name=l150 lab=VCB}
C {lab_pin.sym} 1220 1590 0 0 {name=l151 lab=NBC}
C {lab_pin.sym} 1220 1560 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {connects the sink gate to NB in the boost} 1660 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1530 0 0 {name=l153 lab=NB}
C {lab_pin.sym} 1580 1560 0 0 {name=l154 lab=BOOST}
C {lab_pin.sym} 1620 1590 0 0 {name=l155 lab=NBB}
C {lab_pin.sym} 1620 1560 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1820 0 0 {name=M38 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode unit, small so that little gate charge kicks VLC} 460 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1790 0 0 {name=l161 lab=LR}
C {lab_pin.sym} 380 1820 0 0 {name=l162 lab=VLCR}
C {lab_pin.sym} 420 1850 0 0 {name=l163 lab=VLP}
C {lab_pin.sym} 420 1820 0 0 {name=l164 lab=VIN}
C {sg13g2_pr/rppd.sym} 800 1820 0 0 {name=R2 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=179 m=1}
T {1.90 Mohm, IREP R2 sets the limiter VSD, PTAT} 860 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1790 0 0 {name=l165 lab=VLP}
C {lab_pin.sym} 800 1850 0 0 {name=l166 lab=VLCR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=M39 l=0.25u w=6u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 cascode units for the boost} 1260 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1790 0 0 {name=l167 lab=NU}
C {lab_pin.sym} 1180 1820 0 0 {name=l168 lab=VLCR}
C {lab_pin.sym} 1220 1850 0 0 {name=l169 lab=NUC}
C {lab_pin.sym} 1220 1820 0 0 {name=l170 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamps VLC to VIN} 1660 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1790 0 0 {name=l171 lab=VIN}
C {lab_pin.sym} 1580 1820 0 0 {name=l172 lab=PDB}
C {lab_pin.sym} 1620 1850 0 0 {name=l173 lab=VLC}
C {lab_pin.sym} 1620 1820 0 0 {name=l174 lab=VIN}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R3 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=8 m=1}
T {R2 / 20, carries the boost sink} 60 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2050 0 0 {name=l177 lab=VLP}
C {lab_pin.sym} 0 2110 0 0 {name=l178 lab=VLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VLB equals VLC in the boost, no DC current} 460 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2050 0 0 {name=l179 lab=VLB}
C {lab_pin.sym} 380 2080 0 0 {name=l180 lab=BOOST}
C {lab_pin.sym} 420 2110 0 0 {name=l181 lab=VLC}
C {lab_pin.sym} 420 2080 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=l183 lab=VLB}
C {lab_pin.sym} 780 2080 0 0 {name=l184 lab=BOOSTB}
C {lab_pin.sym} 820 2110 0 0 {name=l185 lab=VLC}
C {lab_pin.sym} 820 2080 0 0 {name=l186 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2340 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BOOST, a sharp edge for the switches} 860 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2310 0 0 {name=l187 lab=VIN}
C {lab_pin.sym} 780 2340 0 0 {name=l188 lab=BOOSTB}
C {lab_pin.sym} 820 2370 0 0 {name=l189 lab=BOOST}
C {lab_pin.sym} 820 2340 0 0 {name=l190 lab=VIN}
C {sg13g2_pr/rhigh.sym} 1600 2600 0 0 {name=R4 w=0.5u l=20u model=rhigh body=VSS spiceprefix=X b=119 m=1}
T {about 7 Mohm, keeps the cascode gate charge and VIN steps off R2} 1660 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 2570 0 0 {name=l191 lab=VLCR}
C {lab_pin.sym} 1600 2630 0 0 {name=l192 lab=VLC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2340 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l193 lab=BOOST}
C {lab_pin.sym} 1180 2340 0 0 {name=l194 lab=BOOSTB}
C {lab_pin.sym} 1220 2370 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 2340 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BOOSTD, rises after BOOST falls} 1660 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2310 0 0 {name=l197 lab=VIN}
C {lab_pin.sym} 1580 2340 0 0 {name=l198 lab=BOOST}
C {lab_pin.sym} 1620 2370 0 0 {name=l199 lab=BOOSTD}
C {lab_pin.sym} 1620 2340 0 0 {name=l200 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2340 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2310 0 0 {name=l201 lab=BOOSTD}
C {lab_pin.sym} 1980 2340 0 0 {name=l202 lab=BOOST}
C {lab_pin.sym} 2020 2370 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 2020 2340 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the sink off by its gate, so its channel charge stays off NB} 60 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 0 {name=l205 lab=NBB}
C {lab_pin.sym} -20 2600 0 0 {name=l206 lab=BOOSTD}
C {lab_pin.sym} 20 2630 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {connects the cascode gate to VCR in the boost} 460 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2570 0 0 {name=l209 lab=VCR}
C {lab_pin.sym} 380 2600 0 0 {name=l210 lab=BOOST}
C {lab_pin.sym} 420 2630 0 0 {name=l211 lab=VCB}
C {lab_pin.sym} 420 2600 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {and off VCR afterwards} 860 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2570 0 0 {name=l213 lab=VCB}
C {lab_pin.sym} 780 2600 0 0 {name=l214 lab=BOOSTD}
C {lab_pin.sym} 820 2630 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 820 2600 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives VLCR as well, R2 alone would take microseconds} 2060 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2570 0 0 {name=l217 lab=VLB}
C {lab_pin.sym} 1980 2600 0 0 {name=l218 lab=BOOST}
C {lab_pin.sym} 2020 2630 0 0 {name=l219 lab=VLCR}
C {lab_pin.sym} 2020 2600 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2600 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 0 {name=l221 lab=VLB}
C {lab_pin.sym} 2380 2600 0 0 {name=l222 lab=BOOSTB}
C {lab_pin.sym} 2420 2630 0 0 {name=l223 lab=VLCR}
C {lab_pin.sym} 2420 2600 0 0 {name=l224 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink drain switch, the long sink leaks at 70 C with its gate low} 1260 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 0 {name=l225 lab=VLB}
C {lab_pin.sym} 1180 2600 0 0 {name=l226 lab=BOOST}
C {lab_pin.sym} 1220 2630 0 0 {name=l227 lab=NBD}
C {lab_pin.sym} 1220 2600 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1820 0 0 {name=C7 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1.0 pF to VIN, takes the cascode gate charge} 2460 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1790 0 0 {name=l229 lab=VLC}
C {lab_pin.sym} 2400 1850 0 0 {name=l230 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=M43 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 / 4} 1260 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2050 0 0 {name=l231 lab=VIN}
C {lab_pin.sym} 1180 2080 0 0 {name=l232 lab=VBP}
C {lab_pin.sym} 1220 2110 0 0 {name=l233 lab=VCR}
C {lab_pin.sym} 1220 2080 0 0 {name=l234 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=M44 l=1u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.4 times wider than the M13 density needs, so NC sits 10 mV under NB} 1660 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2050 0 0 {name=l235 lab=VCR}
C {lab_pin.sym} 1580 2080 0 0 {name=l236 lab=VCR}
C {lab_pin.sym} 1620 2110 0 0 {name=l237 lab=VCR2}
C {lab_pin.sym} 1620 2080 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=M45 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {density of M3} 2060 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2050 0 0 {name=l239 lab=VCR2}
C {lab_pin.sym} 1980 2080 0 0 {name=l240 lab=VCR2}
C {lab_pin.sym} 2020 2110 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 2020 2080 0 0 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VCR} 60 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2310 0 0 {name=l243 lab=VCR}
C {lab_pin.sym} -20 2340 0 0 {name=l244 lab=PD}
C {lab_pin.sym} 20 2370 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=M57 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica stack, as M15} 60 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 0 {name=l247 lab=LR1}
C {lab_pin.sym} -20 2860 0 0 {name=l248 lab=VLP}
C {lab_pin.sym} 20 2890 0 0 {name=l249 lab=LR2}
C {lab_pin.sym} 20 2860 0 0 {name=l250 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2860 0 0 {name=M58 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica stack, as M15} 460 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2830 0 0 {name=l251 lab=LR2}
C {lab_pin.sym} 380 2860 0 0 {name=l252 lab=VLP}
C {lab_pin.sym} 420 2890 0 0 {name=l253 lab=LR3}
C {lab_pin.sym} 420 2860 0 0 {name=l254 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2860 0 0 {name=M59 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica stack, as M15} 860 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2830 0 0 {name=l255 lab=LR3}
C {lab_pin.sym} 780 2860 0 0 {name=l256 lab=VLP}
C {lab_pin.sym} 820 2890 0 0 {name=l257 lab=LR4}
C {lab_pin.sym} 820 2860 0 0 {name=l258 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=M60 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica stack, as M15} 1260 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2830 0 0 {name=l259 lab=LR4}
C {lab_pin.sym} 1180 2860 0 0 {name=l260 lab=VLP}
C {lab_pin.sym} 1220 2890 0 0 {name=l261 lab=LR5}
C {lab_pin.sym} 1220 2860 0 0 {name=l262 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2860 0 0 {name=M61 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica stack, as M15} 1660 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2830 0 0 {name=l263 lab=LR5}
C {lab_pin.sym} 1580 2860 0 0 {name=l264 lab=VLP}
C {lab_pin.sym} 1620 2890 0 0 {name=l265 lab=LR6}
C {lab_pin.sym} 1620 2860 0 0 {name=l266 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2860 0 0 {name=M62 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica stack, as M15} 2060 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2830 0 0 {name=l267 lab=LR6}
C {lab_pin.sym} 1980 2860 0 0 {name=l268 lab=VLP}
C {lab_pin.sym} 2020 2890 0 0 {name=l269 lab=LR7}
C {lab_pin.sym} 2020 2860 0 0 {name=l270 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2860 0 0 {name=M63 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica stack, as M15} 2460 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2830 0 0 {name=l271 lab=LR7}
C {lab_pin.sym} 2380 2860 0 0 {name=l272 lab=VLP}
C {lab_pin.sym} 2420 2890 0 0 {name=l273 lab=LR}
C {lab_pin.sym} 2420 2860 0 0 {name=l274 lab=VIN}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PD}
C {opin.sym} -400 -320 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -300 0 0 {name=p5 lab=VLP}
C {opin.sym} -400 -280 0 0 {name=p6 lab=VLC}
C {sg13g2_pr/cap_cmim.sym} 2400 520 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 490 0 0 {name=l275 lab=VLP}
C {lab_pin.sym} 2400 550 0 0 {name=l276 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 2400 780 0 0 {name=C9 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 750 0 0 {name=l277 lab=VLP}
C {lab_pin.sym} 2400 810 0 0 {name=l278 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 2400 1040 0 0 {name=C10 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 0 {name=l279 lab=VLP}
C {lab_pin.sym} 2400 1070 0 0 {name=l280 lab=VIN}
