v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {nonoverlap} -600 -660 0 0 0.4 0.4 {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=PHI}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=RUN}
C {ipin.sym} -600 -500 0 0 {name=p5 lab=CMP}
C {opin.sym} -600 -480 0 0 {name=p6 lab=P1}
C {opin.sym} -600 -460 0 0 {name=p7 lab=P1B}
C {opin.sym} -600 -440 0 0 {name=p8 lab=P2}
C {opin.sym} -600 -420 0 0 {name=p9 lab=P2B}
T {phase request, gated by RUN and CMP ahead of the dead time} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=PHI}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=phib}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VIN}
T {one gate load} 30 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=phib}
C {lab_pin.sym} 240 60 0 0 {name=l6 lab=PHI}
C {lab_pin.sym} 280 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=req1b}
C {lab_pin.sym} 500 60 0 0 {name=l10 lab=PHI}
C {lab_pin.sym} 540 90 0 0 {name=l11 lab=req1b_1}
C {lab_pin.sym} 540 60 0 0 {name=l12 lab=VSS}
T {three in series, twice the width} 550 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=req1b_1}
C {lab_pin.sym} 760 60 0 0 {name=l14 lab=RUN}
C {lab_pin.sym} 800 90 0 0 {name=l15 lab=req1b_2}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=req1b_2}
C {lab_pin.sym} 1020 60 0 0 {name=l18 lab=CMP}
C {lab_pin.sym} 1060 90 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 60 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 1280 60 0 0 {name=l22 lab=PHI}
C {lab_pin.sym} 1320 90 0 0 {name=l23 lab=req1b}
C {lab_pin.sym} 1320 60 0 0 {name=l24 lab=VIN}
T {parallel pull-ups} 1330 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 60 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 1540 60 0 0 {name=l26 lab=RUN}
C {lab_pin.sym} 1580 90 0 0 {name=l27 lab=req1b}
C {lab_pin.sym} 1580 60 0 0 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 60 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 1800 60 0 0 {name=l30 lab=CMP}
C {lab_pin.sym} 1840 90 0 0 {name=l31 lab=req1b}
C {lab_pin.sym} 1840 60 0 0 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 60 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l33 lab=req2b}
C {lab_pin.sym} 2060 60 0 0 {name=l34 lab=phib}
C {lab_pin.sym} 2100 90 0 0 {name=l35 lab=req2b_1}
C {lab_pin.sym} 2100 60 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 60 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l37 lab=req2b_1}
C {lab_pin.sym} 2320 60 0 0 {name=l38 lab=RUN}
C {lab_pin.sym} 2360 90 0 0 {name=l39 lab=req2b_2}
C {lab_pin.sym} 2360 60 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 60 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l41 lab=req2b_2}
C {lab_pin.sym} 2580 60 0 0 {name=l42 lab=CMP}
C {lab_pin.sym} 2620 90 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2620 60 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 60 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 30 0 0 {name=l45 lab=VIN}
C {lab_pin.sym} 2840 60 0 0 {name=l46 lab=phib}
C {lab_pin.sym} 2880 90 0 0 {name=l47 lab=req2b}
C {lab_pin.sym} 2880 60 0 0 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 60 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 30 0 0 {name=l49 lab=VIN}
C {lab_pin.sym} 3100 60 0 0 {name=l50 lab=RUN}
C {lab_pin.sym} 3140 90 0 0 {name=l51 lab=req2b}
C {lab_pin.sym} 3140 60 0 0 {name=l52 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 60 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 30 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 3360 60 0 0 {name=l54 lab=CMP}
C {lab_pin.sym} 3400 90 0 0 {name=l55 lab=req2b}
C {lab_pin.sym} 3400 60 0 0 {name=l56 lab=VIN}
T {cross-coupled NOR, fed back from the far output} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l57 lab=VIN}
C {lab_pin.sym} -20 320 0 0 {name=l58 lab=req1b}
C {lab_pin.sym} 20 350 0 0 {name=l59 lab=nora}
C {lab_pin.sym} 20 320 0 0 {name=l60 lab=VIN}
T {two in series} 30 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l61 lab=nora}
C {lab_pin.sym} 240 320 0 0 {name=l62 lab=d2}
C {lab_pin.sym} 280 350 0 0 {name=l63 lab=n1}
C {lab_pin.sym} 280 320 0 0 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 500 320 0 0 {name=l66 lab=req1b}
C {lab_pin.sym} 540 350 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 540 320 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l69 lab=n1}
C {lab_pin.sym} 760 320 0 0 {name=l70 lab=d2}
C {lab_pin.sym} 800 350 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 800 320 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l73 lab=VIN}
C {lab_pin.sym} 1020 320 0 0 {name=l74 lab=req2b}
C {lab_pin.sym} 1060 350 0 0 {name=l75 lab=norb}
C {lab_pin.sym} 1060 320 0 0 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l77 lab=norb}
C {lab_pin.sym} 1280 320 0 0 {name=l78 lab=d1}
C {lab_pin.sym} 1320 350 0 0 {name=l79 lab=n2}
C {lab_pin.sym} 1320 320 0 0 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l81 lab=n2}
C {lab_pin.sym} 1540 320 0 0 {name=l82 lab=req2b}
C {lab_pin.sym} 1580 350 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1580 320 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 320 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l85 lab=n2}
C {lab_pin.sym} 1800 320 0 0 {name=l86 lab=d1}
C {lab_pin.sym} 1840 350 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1840 320 0 0 {name=l88 lab=VSS}
T {output buffers} -40 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} -20 580 0 0 {name=l90 lab=n1}
C {lab_pin.sym} 20 610 0 0 {name=l91 lab=P1B}
C {lab_pin.sym} 20 580 0 0 {name=l92 lab=VIN}
T {nine driver inputs and wiring, about 30 fF} 30 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 580 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l93 lab=P1B}
C {lab_pin.sym} 240 580 0 0 {name=l94 lab=n1}
C {lab_pin.sym} 280 610 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 280 580 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 580 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l97 lab=VIN}
C {lab_pin.sym} 500 580 0 0 {name=l98 lab=P1B}
C {lab_pin.sym} 540 610 0 0 {name=l99 lab=P1}
C {lab_pin.sym} 540 580 0 0 {name=l100 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 580 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l101 lab=P1}
C {lab_pin.sym} 760 580 0 0 {name=l102 lab=P1B}
C {lab_pin.sym} 800 610 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 800 580 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l105 lab=VIN}
C {lab_pin.sym} 1020 580 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 1060 610 0 0 {name=l107 lab=P2B}
C {lab_pin.sym} 1060 580 0 0 {name=l108 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 580 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 0 {name=l109 lab=P2B}
C {lab_pin.sym} 1280 580 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 1320 610 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1320 580 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 580 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l113 lab=VIN}
C {lab_pin.sym} 1540 580 0 0 {name=l114 lab=P2B}
C {lab_pin.sym} 1580 610 0 0 {name=l115 lab=P2}
C {lab_pin.sym} 1580 580 0 0 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 580 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 550 0 0 {name=l117 lab=P2}
C {lab_pin.sym} 1800 580 0 0 {name=l118 lab=P2B}
C {lab_pin.sym} 1840 610 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1840 580 0 0 {name=l120 lab=VSS}
T {dead-time delay chains} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M31 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l121 lab=VIN}
C {lab_pin.sym} -20 840 0 0 {name=l122 lab=P1}
C {lab_pin.sym} 20 870 0 0 {name=l123 lab=d1_1}
C {lab_pin.sym} 20 840 0 0 {name=l124 lab=VIN}
T {four long stages, 2.6 ns typical and 3.7 ns slow} 30 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 840 0 0 {name=M32 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l125 lab=d1_1}
C {lab_pin.sym} 240 840 0 0 {name=l126 lab=P1}
C {lab_pin.sym} 280 870 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 280 840 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=M33 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l129 lab=VIN}
C {lab_pin.sym} 500 840 0 0 {name=l130 lab=d1_1}
C {lab_pin.sym} 540 870 0 0 {name=l131 lab=d1_2}
C {lab_pin.sym} 540 840 0 0 {name=l132 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 840 0 0 {name=M34 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l133 lab=d1_2}
C {lab_pin.sym} 760 840 0 0 {name=l134 lab=d1_1}
C {lab_pin.sym} 800 870 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 800 840 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 840 0 0 {name=M35 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l137 lab=VIN}
C {lab_pin.sym} 1020 840 0 0 {name=l138 lab=d1_2}
C {lab_pin.sym} 1060 870 0 0 {name=l139 lab=d1_3}
C {lab_pin.sym} 1060 840 0 0 {name=l140 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=M36 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 810 0 0 {name=l141 lab=d1_3}
C {lab_pin.sym} 1280 840 0 0 {name=l142 lab=d1_2}
C {lab_pin.sym} 1320 870 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1320 840 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 840 0 0 {name=M37 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 0 {name=l145 lab=VIN}
C {lab_pin.sym} 1540 840 0 0 {name=l146 lab=d1_3}
C {lab_pin.sym} 1580 870 0 0 {name=l147 lab=d1}
C {lab_pin.sym} 1580 840 0 0 {name=l148 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 840 0 0 {name=M38 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 810 0 0 {name=l149 lab=d1}
C {lab_pin.sym} 1800 840 0 0 {name=l150 lab=d1_3}
C {lab_pin.sym} 1840 870 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1840 840 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 840 0 0 {name=M39 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 810 0 0 {name=l153 lab=VIN}
C {lab_pin.sym} 2060 840 0 0 {name=l154 lab=P2}
C {lab_pin.sym} 2100 870 0 0 {name=l155 lab=d2_1}
C {lab_pin.sym} 2100 840 0 0 {name=l156 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 840 0 0 {name=M40 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 810 0 0 {name=l157 lab=d2_1}
C {lab_pin.sym} 2320 840 0 0 {name=l158 lab=P2}
C {lab_pin.sym} 2360 870 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2360 840 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 840 0 0 {name=M41 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 0 {name=l161 lab=VIN}
C {lab_pin.sym} 2580 840 0 0 {name=l162 lab=d2_1}
C {lab_pin.sym} 2620 870 0 0 {name=l163 lab=d2_2}
C {lab_pin.sym} 2620 840 0 0 {name=l164 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 840 0 0 {name=M42 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 810 0 0 {name=l165 lab=d2_2}
C {lab_pin.sym} 2840 840 0 0 {name=l166 lab=d2_1}
C {lab_pin.sym} 2880 870 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2880 840 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 840 0 0 {name=M43 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 810 0 0 {name=l169 lab=VIN}
C {lab_pin.sym} 3100 840 0 0 {name=l170 lab=d2_2}
C {lab_pin.sym} 3140 870 0 0 {name=l171 lab=d2_3}
C {lab_pin.sym} 3140 840 0 0 {name=l172 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 840 0 0 {name=M44 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 810 0 0 {name=l173 lab=d2_3}
C {lab_pin.sym} 3360 840 0 0 {name=l174 lab=d2_2}
C {lab_pin.sym} 3400 870 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 3400 840 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 840 0 0 {name=M45 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 810 0 0 {name=l177 lab=VIN}
C {lab_pin.sym} 3620 840 0 0 {name=l178 lab=d2_3}
C {lab_pin.sym} 3660 870 0 0 {name=l179 lab=d2}
C {lab_pin.sym} 3660 840 0 0 {name=l180 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 840 0 0 {name=M46 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 810 0 0 {name=l181 lab=d2}
C {lab_pin.sym} 3880 840 0 0 {name=l182 lab=d2_3}
C {lab_pin.sym} 3920 870 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3920 840 0 0 {name=l184 lab=VSS}
