v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {power_core} -600 -660 0 0 0.4 0.4 {}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -600 -520 0 0 {name=p4 lab=VLP}
C {ipin.sym} -600 -500 0 0 {name=p29 lab=VLC}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=P1}
C {ipin.sym} -600 -460 0 0 {name=p6 lab=P1B}
C {ipin.sym} -600 -440 0 0 {name=p7 lab=P2}
C {ipin.sym} -600 -420 0 0 {name=p8 lab=P2B}
C {ipin.sym} -600 -400 0 0 {name=p9 lab=PD}
C {ipin.sym} -600 -380 0 0 {name=p10 lab=DISCH}
C {ipin.sym} -600 -360 0 0 {name=p11 lab=EN1A}
C {ipin.sym} -600 -340 0 0 {name=p12 lab=EN1B}
C {ipin.sym} -600 -320 0 0 {name=p13 lab=EN1C}
C {ipin.sym} -600 -300 0 0 {name=p14 lab=EN1D}
C {ipin.sym} -600 -280 0 0 {name=p15 lab=EN1E}
C {ipin.sym} -600 -260 0 0 {name=p16 lab=EN1F}
C {ipin.sym} -600 -240 0 0 {name=p17 lab=EN1G}
C {ipin.sym} -600 -220 0 0 {name=p18 lab=EN1H}
C {ipin.sym} -600 -200 0 0 {name=p19 lab=EN1I}
C {ipin.sym} -600 -180 0 0 {name=p20 lab=EN2A}
C {ipin.sym} -600 -160 0 0 {name=p21 lab=EN2B}
C {ipin.sym} -600 -140 0 0 {name=p22 lab=EN2C}
C {ipin.sym} -600 -120 0 0 {name=p23 lab=EN2D}
C {ipin.sym} -600 -100 0 0 {name=p24 lab=EN2E}
C {ipin.sym} -600 -80 0 0 {name=p25 lab=EN2F}
C {ipin.sym} -600 -60 0 0 {name=p26 lab=EN2G}
C {ipin.sym} -600 -40 0 0 {name=p27 lab=EN2H}
C {ipin.sym} -600 -20 0 0 {name=p28 lab=EN2I}
T {driver A, AOI22 of phase and enable then two inverters} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=yA}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=naA}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=VSS}
T {stacked pair, 0.5 um for a sub-ns edge at slow} 30 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=naA}
C {lab_pin.sym} 240 60 0 0 {name=l6 lab=EN1A}
C {lab_pin.sym} 280 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=yA}
C {lab_pin.sym} 500 60 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 540 90 0 0 {name=l11 lab=nbA}
C {lab_pin.sym} 540 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=nbA}
C {lab_pin.sym} 760 60 0 0 {name=l14 lab=EN2A}
C {lab_pin.sym} 800 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 1020 60 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 1060 90 0 0 {name=l19 lab=puA}
C {lab_pin.sym} 1060 60 0 0 {name=l20 lab=VIN}
T {stacked pair, twice the NMOS} 1070 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=VIN}
C {lab_pin.sym} 1280 60 0 0 {name=l22 lab=EN1A}
C {lab_pin.sym} 1320 90 0 0 {name=l23 lab=puA}
C {lab_pin.sym} 1320 60 0 0 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=puA}
C {lab_pin.sym} 1540 60 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 1580 90 0 0 {name=l27 lab=yA}
C {lab_pin.sym} 1580 60 0 0 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 60 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l29 lab=puA}
C {lab_pin.sym} 1800 60 0 0 {name=l30 lab=EN2A}
C {lab_pin.sym} 1840 90 0 0 {name=l31 lab=yA}
C {lab_pin.sym} 1840 60 0 0 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 60 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 2060 60 0 0 {name=l34 lab=yA}
C {lab_pin.sym} 2100 90 0 0 {name=l35 lab=closeA}
C {lab_pin.sym} 2100 60 0 0 {name=l36 lab=VIN}
T {drives the switch NMOS, about 40 fF} 2110 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 60 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l37 lab=closeA}
C {lab_pin.sym} 2320 60 0 0 {name=l38 lab=yA}
C {lab_pin.sym} 2360 90 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2360 60 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 60 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 2580 60 0 0 {name=l42 lab=closeA}
C {lab_pin.sym} 2620 90 0 0 {name=l43 lab=openA}
C {lab_pin.sym} 2620 60 0 0 {name=l44 lab=VIN}
T {drives the switch PMOS} 2630 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 60 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 30 0 0 {name=l45 lab=openA}
C {lab_pin.sym} 2840 60 0 0 {name=l46 lab=closeA}
C {lab_pin.sym} 2880 90 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2880 60 0 0 {name=l48 lab=VSS}
T {driver B, as driver A} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=yB}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=naB}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l53 lab=naB}
C {lab_pin.sym} 240 320 0 0 {name=l54 lab=EN1B}
C {lab_pin.sym} 280 350 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 280 320 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l57 lab=yB}
C {lab_pin.sym} 500 320 0 0 {name=l58 lab=P2}
C {lab_pin.sym} 540 350 0 0 {name=l59 lab=nbB}
C {lab_pin.sym} 540 320 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l61 lab=nbB}
C {lab_pin.sym} 760 320 0 0 {name=l62 lab=EN2B}
C {lab_pin.sym} 800 350 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 800 320 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 320 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 1020 320 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 1060 350 0 0 {name=l67 lab=puB}
C {lab_pin.sym} 1060 320 0 0 {name=l68 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 320 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l69 lab=VIN}
C {lab_pin.sym} 1280 320 0 0 {name=l70 lab=EN1B}
C {lab_pin.sym} 1320 350 0 0 {name=l71 lab=puB}
C {lab_pin.sym} 1320 320 0 0 {name=l72 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 290 0 0 {name=l73 lab=puB}
C {lab_pin.sym} 1540 320 0 0 {name=l74 lab=P2}
C {lab_pin.sym} 1580 350 0 0 {name=l75 lab=yB}
C {lab_pin.sym} 1580 320 0 0 {name=l76 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 320 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l77 lab=puB}
C {lab_pin.sym} 1800 320 0 0 {name=l78 lab=EN2B}
C {lab_pin.sym} 1840 350 0 0 {name=l79 lab=yB}
C {lab_pin.sym} 1840 320 0 0 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 320 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l81 lab=VIN}
C {lab_pin.sym} 2060 320 0 0 {name=l82 lab=yB}
C {lab_pin.sym} 2100 350 0 0 {name=l83 lab=closeB}
C {lab_pin.sym} 2100 320 0 0 {name=l84 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 320 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 290 0 0 {name=l85 lab=closeB}
C {lab_pin.sym} 2320 320 0 0 {name=l86 lab=yB}
C {lab_pin.sym} 2360 350 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2360 320 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 320 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 0 {name=l89 lab=VIN}
C {lab_pin.sym} 2580 320 0 0 {name=l90 lab=closeB}
C {lab_pin.sym} 2620 350 0 0 {name=l91 lab=openB}
C {lab_pin.sym} 2620 320 0 0 {name=l92 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 320 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 290 0 0 {name=l93 lab=openB}
C {lab_pin.sym} 2840 320 0 0 {name=l94 lab=closeB}
C {lab_pin.sym} 2880 350 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2880 320 0 0 {name=l96 lab=VSS}
T {driver C, as driver A} -40 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l97 lab=yC}
C {lab_pin.sym} -20 580 0 0 {name=l98 lab=P1}
C {lab_pin.sym} 20 610 0 0 {name=l99 lab=naC}
C {lab_pin.sym} 20 580 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 580 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l101 lab=naC}
C {lab_pin.sym} 240 580 0 0 {name=l102 lab=EN1C}
C {lab_pin.sym} 280 610 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 280 580 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 580 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 0 {name=l105 lab=yC}
C {lab_pin.sym} 500 580 0 0 {name=l106 lab=P2}
C {lab_pin.sym} 540 610 0 0 {name=l107 lab=nbC}
C {lab_pin.sym} 540 580 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 580 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l109 lab=nbC}
C {lab_pin.sym} 760 580 0 0 {name=l110 lab=EN2C}
C {lab_pin.sym} 800 610 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 800 580 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 580 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 0 {name=l113 lab=VIN}
C {lab_pin.sym} 1020 580 0 0 {name=l114 lab=P1}
C {lab_pin.sym} 1060 610 0 0 {name=l115 lab=puC}
C {lab_pin.sym} 1060 580 0 0 {name=l116 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 580 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 550 0 0 {name=l117 lab=VIN}
C {lab_pin.sym} 1280 580 0 0 {name=l118 lab=EN1C}
C {lab_pin.sym} 1320 610 0 0 {name=l119 lab=puC}
C {lab_pin.sym} 1320 580 0 0 {name=l120 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 580 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l121 lab=puC}
C {lab_pin.sym} 1540 580 0 0 {name=l122 lab=P2}
C {lab_pin.sym} 1580 610 0 0 {name=l123 lab=yC}
C {lab_pin.sym} 1580 580 0 0 {name=l124 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 580 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 550 0 0 {name=l125 lab=puC}
C {lab_pin.sym} 1800 580 0 0 {name=l126 lab=EN2C}
C {lab_pin.sym} 1840 610 0 0 {name=l127 lab=yC}
C {lab_pin.sym} 1840 580 0 0 {name=l128 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 580 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 550 0 0 {name=l129 lab=VIN}
C {lab_pin.sym} 2060 580 0 0 {name=l130 lab=yC}
C {lab_pin.sym} 2100 610 0 0 {name=l131 lab=closeC}
C {lab_pin.sym} 2100 580 0 0 {name=l132 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 580 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 550 0 0 {name=l133 lab=closeC}
C {lab_pin.sym} 2320 580 0 0 {name=l134 lab=yC}
C {lab_pin.sym} 2360 610 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2360 580 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 580 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 550 0 0 {name=l137 lab=VIN}
C {lab_pin.sym} 2580 580 0 0 {name=l138 lab=closeC}
C {lab_pin.sym} 2620 610 0 0 {name=l139 lab=openC}
C {lab_pin.sym} 2620 580 0 0 {name=l140 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 580 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 550 0 0 {name=l141 lab=openC}
C {lab_pin.sym} 2840 580 0 0 {name=l142 lab=closeC}
C {lab_pin.sym} 2880 610 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2880 580 0 0 {name=l144 lab=VSS}
T {driver D, as driver A} -40 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l145 lab=yD}
C {lab_pin.sym} -20 840 0 0 {name=l146 lab=P1}
C {lab_pin.sym} 20 870 0 0 {name=l147 lab=naD}
C {lab_pin.sym} 20 840 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 840 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l149 lab=naD}
C {lab_pin.sym} 240 840 0 0 {name=l150 lab=EN1D}
C {lab_pin.sym} 280 870 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 280 840 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l153 lab=yD}
C {lab_pin.sym} 500 840 0 0 {name=l154 lab=P2}
C {lab_pin.sym} 540 870 0 0 {name=l155 lab=nbD}
C {lab_pin.sym} 540 840 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 840 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l157 lab=nbD}
C {lab_pin.sym} 760 840 0 0 {name=l158 lab=EN2D}
C {lab_pin.sym} 800 870 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 800 840 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 840 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l161 lab=VIN}
C {lab_pin.sym} 1020 840 0 0 {name=l162 lab=P1}
C {lab_pin.sym} 1060 870 0 0 {name=l163 lab=puD}
C {lab_pin.sym} 1060 840 0 0 {name=l164 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 840 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 810 0 0 {name=l165 lab=VIN}
C {lab_pin.sym} 1280 840 0 0 {name=l166 lab=EN1D}
C {lab_pin.sym} 1320 870 0 0 {name=l167 lab=puD}
C {lab_pin.sym} 1320 840 0 0 {name=l168 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 840 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 810 0 0 {name=l169 lab=puD}
C {lab_pin.sym} 1540 840 0 0 {name=l170 lab=P2}
C {lab_pin.sym} 1580 870 0 0 {name=l171 lab=yD}
C {lab_pin.sym} 1580 840 0 0 {name=l172 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 840 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 810 0 0 {name=l173 lab=puD}
C {lab_pin.sym} 1800 840 0 0 {name=l174 lab=EN2D}
C {lab_pin.sym} 1840 870 0 0 {name=l175 lab=yD}
C {lab_pin.sym} 1840 840 0 0 {name=l176 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 840 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 810 0 0 {name=l177 lab=VIN}
C {lab_pin.sym} 2060 840 0 0 {name=l178 lab=yD}
C {lab_pin.sym} 2100 870 0 0 {name=l179 lab=closeD}
C {lab_pin.sym} 2100 840 0 0 {name=l180 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 840 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 810 0 0 {name=l181 lab=closeD}
C {lab_pin.sym} 2320 840 0 0 {name=l182 lab=yD}
C {lab_pin.sym} 2360 870 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2360 840 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 840 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 0 {name=l185 lab=VIN}
C {lab_pin.sym} 2580 840 0 0 {name=l186 lab=closeD}
C {lab_pin.sym} 2620 870 0 0 {name=l187 lab=openD}
C {lab_pin.sym} 2620 840 0 0 {name=l188 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 840 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 810 0 0 {name=l189 lab=openD}
C {lab_pin.sym} 2840 840 0 0 {name=l190 lab=closeD}
C {lab_pin.sym} 2880 870 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2880 840 0 0 {name=l192 lab=VSS}
T {driver E, as driver A} -40 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l193 lab=yE}
C {lab_pin.sym} -20 1100 0 0 {name=l194 lab=P1}
C {lab_pin.sym} 20 1130 0 0 {name=l195 lab=naE}
C {lab_pin.sym} 20 1100 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l197 lab=naE}
C {lab_pin.sym} 240 1100 0 0 {name=l198 lab=EN1E}
C {lab_pin.sym} 280 1130 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l201 lab=yE}
C {lab_pin.sym} 500 1100 0 0 {name=l202 lab=P2}
C {lab_pin.sym} 540 1130 0 0 {name=l203 lab=nbE}
C {lab_pin.sym} 540 1100 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l205 lab=nbE}
C {lab_pin.sym} 760 1100 0 0 {name=l206 lab=EN2E}
C {lab_pin.sym} 800 1130 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 800 1100 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l209 lab=VIN}
C {lab_pin.sym} 1020 1100 0 0 {name=l210 lab=P1}
C {lab_pin.sym} 1060 1130 0 0 {name=l211 lab=puE}
C {lab_pin.sym} 1060 1100 0 0 {name=l212 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l213 lab=VIN}
C {lab_pin.sym} 1280 1100 0 0 {name=l214 lab=EN1E}
C {lab_pin.sym} 1320 1130 0 0 {name=l215 lab=puE}
C {lab_pin.sym} 1320 1100 0 0 {name=l216 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1100 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l217 lab=puE}
C {lab_pin.sym} 1540 1100 0 0 {name=l218 lab=P2}
C {lab_pin.sym} 1580 1130 0 0 {name=l219 lab=yE}
C {lab_pin.sym} 1580 1100 0 0 {name=l220 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1100 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l221 lab=puE}
C {lab_pin.sym} 1800 1100 0 0 {name=l222 lab=EN2E}
C {lab_pin.sym} 1840 1130 0 0 {name=l223 lab=yE}
C {lab_pin.sym} 1840 1100 0 0 {name=l224 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1100 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 0 {name=l225 lab=VIN}
C {lab_pin.sym} 2060 1100 0 0 {name=l226 lab=yE}
C {lab_pin.sym} 2100 1130 0 0 {name=l227 lab=closeE}
C {lab_pin.sym} 2100 1100 0 0 {name=l228 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1100 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1070 0 0 {name=l229 lab=closeE}
C {lab_pin.sym} 2320 1100 0 0 {name=l230 lab=yE}
C {lab_pin.sym} 2360 1130 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 2360 1100 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1100 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=l233 lab=VIN}
C {lab_pin.sym} 2580 1100 0 0 {name=l234 lab=closeE}
C {lab_pin.sym} 2620 1130 0 0 {name=l235 lab=openE}
C {lab_pin.sym} 2620 1100 0 0 {name=l236 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1100 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1070 0 0 {name=l237 lab=openE}
C {lab_pin.sym} 2840 1100 0 0 {name=l238 lab=closeE}
C {lab_pin.sym} 2880 1130 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2880 1100 0 0 {name=l240 lab=VSS}
T {driver F, as driver A} -40 1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l241 lab=yF}
C {lab_pin.sym} -20 1360 0 0 {name=l242 lab=P1}
C {lab_pin.sym} 20 1390 0 0 {name=l243 lab=naF}
C {lab_pin.sym} 20 1360 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1360 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=l245 lab=naF}
C {lab_pin.sym} 240 1360 0 0 {name=l246 lab=EN1F}
C {lab_pin.sym} 280 1390 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 280 1360 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1360 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1330 0 0 {name=l249 lab=yF}
C {lab_pin.sym} 500 1360 0 0 {name=l250 lab=P2}
C {lab_pin.sym} 540 1390 0 0 {name=l251 lab=nbF}
C {lab_pin.sym} 540 1360 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1360 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1330 0 0 {name=l253 lab=nbF}
C {lab_pin.sym} 760 1360 0 0 {name=l254 lab=EN2F}
C {lab_pin.sym} 800 1390 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 800 1360 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1360 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 0 {name=l257 lab=VIN}
C {lab_pin.sym} 1020 1360 0 0 {name=l258 lab=P1}
C {lab_pin.sym} 1060 1390 0 0 {name=l259 lab=puF}
C {lab_pin.sym} 1060 1360 0 0 {name=l260 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1360 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 0 {name=l261 lab=VIN}
C {lab_pin.sym} 1280 1360 0 0 {name=l262 lab=EN1F}
C {lab_pin.sym} 1320 1390 0 0 {name=l263 lab=puF}
C {lab_pin.sym} 1320 1360 0 0 {name=l264 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1360 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1330 0 0 {name=l265 lab=puF}
C {lab_pin.sym} 1540 1360 0 0 {name=l266 lab=P2}
C {lab_pin.sym} 1580 1390 0 0 {name=l267 lab=yF}
C {lab_pin.sym} 1580 1360 0 0 {name=l268 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1360 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1330 0 0 {name=l269 lab=puF}
C {lab_pin.sym} 1800 1360 0 0 {name=l270 lab=EN2F}
C {lab_pin.sym} 1840 1390 0 0 {name=l271 lab=yF}
C {lab_pin.sym} 1840 1360 0 0 {name=l272 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1360 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1330 0 0 {name=l273 lab=VIN}
C {lab_pin.sym} 2060 1360 0 0 {name=l274 lab=yF}
C {lab_pin.sym} 2100 1390 0 0 {name=l275 lab=closeF}
C {lab_pin.sym} 2100 1360 0 0 {name=l276 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1360 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1330 0 0 {name=l277 lab=closeF}
C {lab_pin.sym} 2320 1360 0 0 {name=l278 lab=yF}
C {lab_pin.sym} 2360 1390 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2360 1360 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1360 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1330 0 0 {name=l281 lab=VIN}
C {lab_pin.sym} 2580 1360 0 0 {name=l282 lab=closeF}
C {lab_pin.sym} 2620 1390 0 0 {name=l283 lab=openF}
C {lab_pin.sym} 2620 1360 0 0 {name=l284 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1360 0 0 {name=M72 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1330 0 0 {name=l285 lab=openF}
C {lab_pin.sym} 2840 1360 0 0 {name=l286 lab=closeF}
C {lab_pin.sym} 2880 1390 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 2880 1360 0 0 {name=l288 lab=VSS}
T {driver G, as driver A} -40 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l289 lab=yG}
C {lab_pin.sym} -20 1620 0 0 {name=l290 lab=P1}
C {lab_pin.sym} 20 1650 0 0 {name=l291 lab=naG}
C {lab_pin.sym} 20 1620 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1620 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 0 {name=l293 lab=naG}
C {lab_pin.sym} 240 1620 0 0 {name=l294 lab=EN1G}
C {lab_pin.sym} 280 1650 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 280 1620 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1620 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1590 0 0 {name=l297 lab=yG}
C {lab_pin.sym} 500 1620 0 0 {name=l298 lab=P2}
C {lab_pin.sym} 540 1650 0 0 {name=l299 lab=nbG}
C {lab_pin.sym} 540 1620 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1620 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1590 0 0 {name=l301 lab=nbG}
C {lab_pin.sym} 760 1620 0 0 {name=l302 lab=EN2G}
C {lab_pin.sym} 800 1650 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 800 1620 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1620 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 0 {name=l305 lab=VIN}
C {lab_pin.sym} 1020 1620 0 0 {name=l306 lab=P1}
C {lab_pin.sym} 1060 1650 0 0 {name=l307 lab=puG}
C {lab_pin.sym} 1060 1620 0 0 {name=l308 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1620 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 0 {name=l309 lab=VIN}
C {lab_pin.sym} 1280 1620 0 0 {name=l310 lab=EN1G}
C {lab_pin.sym} 1320 1650 0 0 {name=l311 lab=puG}
C {lab_pin.sym} 1320 1620 0 0 {name=l312 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1620 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1590 0 0 {name=l313 lab=puG}
C {lab_pin.sym} 1540 1620 0 0 {name=l314 lab=P2}
C {lab_pin.sym} 1580 1650 0 0 {name=l315 lab=yG}
C {lab_pin.sym} 1580 1620 0 0 {name=l316 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1620 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1590 0 0 {name=l317 lab=puG}
C {lab_pin.sym} 1800 1620 0 0 {name=l318 lab=EN2G}
C {lab_pin.sym} 1840 1650 0 0 {name=l319 lab=yG}
C {lab_pin.sym} 1840 1620 0 0 {name=l320 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1620 0 0 {name=M81 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1590 0 0 {name=l321 lab=VIN}
C {lab_pin.sym} 2060 1620 0 0 {name=l322 lab=yG}
C {lab_pin.sym} 2100 1650 0 0 {name=l323 lab=closeG}
C {lab_pin.sym} 2100 1620 0 0 {name=l324 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1620 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1590 0 0 {name=l325 lab=closeG}
C {lab_pin.sym} 2320 1620 0 0 {name=l326 lab=yG}
C {lab_pin.sym} 2360 1650 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 2360 1620 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1620 0 0 {name=M83 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1590 0 0 {name=l329 lab=VIN}
C {lab_pin.sym} 2580 1620 0 0 {name=l330 lab=closeG}
C {lab_pin.sym} 2620 1650 0 0 {name=l331 lab=openG}
C {lab_pin.sym} 2620 1620 0 0 {name=l332 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1620 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1590 0 0 {name=l333 lab=openG}
C {lab_pin.sym} 2840 1620 0 0 {name=l334 lab=closeG}
C {lab_pin.sym} 2880 1650 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 2880 1620 0 0 {name=l336 lab=VSS}
T {driver H, as driver A} -40 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l337 lab=yH}
C {lab_pin.sym} -20 1880 0 0 {name=l338 lab=P1}
C {lab_pin.sym} 20 1910 0 0 {name=l339 lab=naH}
C {lab_pin.sym} 20 1880 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1880 0 0 {name=M86 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1850 0 0 {name=l341 lab=naH}
C {lab_pin.sym} 240 1880 0 0 {name=l342 lab=EN1H}
C {lab_pin.sym} 280 1910 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 280 1880 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1880 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1850 0 0 {name=l345 lab=yH}
C {lab_pin.sym} 500 1880 0 0 {name=l346 lab=P2}
C {lab_pin.sym} 540 1910 0 0 {name=l347 lab=nbH}
C {lab_pin.sym} 540 1880 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1880 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1850 0 0 {name=l349 lab=nbH}
C {lab_pin.sym} 760 1880 0 0 {name=l350 lab=EN2H}
C {lab_pin.sym} 800 1910 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 800 1880 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1880 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1850 0 0 {name=l353 lab=VIN}
C {lab_pin.sym} 1020 1880 0 0 {name=l354 lab=P1}
C {lab_pin.sym} 1060 1910 0 0 {name=l355 lab=puH}
C {lab_pin.sym} 1060 1880 0 0 {name=l356 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1880 0 0 {name=M90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1850 0 0 {name=l357 lab=VIN}
C {lab_pin.sym} 1280 1880 0 0 {name=l358 lab=EN1H}
C {lab_pin.sym} 1320 1910 0 0 {name=l359 lab=puH}
C {lab_pin.sym} 1320 1880 0 0 {name=l360 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1880 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1850 0 0 {name=l361 lab=puH}
C {lab_pin.sym} 1540 1880 0 0 {name=l362 lab=P2}
C {lab_pin.sym} 1580 1910 0 0 {name=l363 lab=yH}
C {lab_pin.sym} 1580 1880 0 0 {name=l364 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1880 0 0 {name=M92 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1850 0 0 {name=l365 lab=puH}
C {lab_pin.sym} 1800 1880 0 0 {name=l366 lab=EN2H}
C {lab_pin.sym} 1840 1910 0 0 {name=l367 lab=yH}
C {lab_pin.sym} 1840 1880 0 0 {name=l368 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1880 0 0 {name=M93 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1850 0 0 {name=l369 lab=VIN}
C {lab_pin.sym} 2060 1880 0 0 {name=l370 lab=yH}
C {lab_pin.sym} 2100 1910 0 0 {name=l371 lab=closeH}
C {lab_pin.sym} 2100 1880 0 0 {name=l372 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1880 0 0 {name=M94 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1850 0 0 {name=l373 lab=closeH}
C {lab_pin.sym} 2320 1880 0 0 {name=l374 lab=yH}
C {lab_pin.sym} 2360 1910 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 2360 1880 0 0 {name=l376 lab=VSS}
T {driver I, as driver A} -40 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=M95 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l377 lab=yI}
C {lab_pin.sym} -20 2140 0 0 {name=l378 lab=P1}
C {lab_pin.sym} 20 2170 0 0 {name=l379 lab=naI}
C {lab_pin.sym} 20 2140 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2140 0 0 {name=M96 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2110 0 0 {name=l381 lab=naI}
C {lab_pin.sym} 240 2140 0 0 {name=l382 lab=EN1I}
C {lab_pin.sym} 280 2170 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 280 2140 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2140 0 0 {name=M97 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2110 0 0 {name=l385 lab=yI}
C {lab_pin.sym} 500 2140 0 0 {name=l386 lab=P2}
C {lab_pin.sym} 540 2170 0 0 {name=l387 lab=nbI}
C {lab_pin.sym} 540 2140 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2140 0 0 {name=M98 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2110 0 0 {name=l389 lab=nbI}
C {lab_pin.sym} 760 2140 0 0 {name=l390 lab=EN2I}
C {lab_pin.sym} 800 2170 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 800 2140 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2140 0 0 {name=M99 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2110 0 0 {name=l393 lab=VIN}
C {lab_pin.sym} 1020 2140 0 0 {name=l394 lab=P1}
C {lab_pin.sym} 1060 2170 0 0 {name=l395 lab=puI}
C {lab_pin.sym} 1060 2140 0 0 {name=l396 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2140 0 0 {name=M100 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2110 0 0 {name=l397 lab=VIN}
C {lab_pin.sym} 1280 2140 0 0 {name=l398 lab=EN1I}
C {lab_pin.sym} 1320 2170 0 0 {name=l399 lab=puI}
C {lab_pin.sym} 1320 2140 0 0 {name=l400 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2140 0 0 {name=M101 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2110 0 0 {name=l401 lab=puI}
C {lab_pin.sym} 1540 2140 0 0 {name=l402 lab=P2}
C {lab_pin.sym} 1580 2170 0 0 {name=l403 lab=yI}
C {lab_pin.sym} 1580 2140 0 0 {name=l404 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2140 0 0 {name=M102 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2110 0 0 {name=l405 lab=puI}
C {lab_pin.sym} 1800 2140 0 0 {name=l406 lab=EN2I}
C {lab_pin.sym} 1840 2170 0 0 {name=l407 lab=yI}
C {lab_pin.sym} 1840 2140 0 0 {name=l408 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2140 0 0 {name=M103 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2110 0 0 {name=l409 lab=VIN}
C {lab_pin.sym} 2060 2140 0 0 {name=l410 lab=yI}
C {lab_pin.sym} 2100 2170 0 0 {name=l411 lab=closeI}
C {lab_pin.sym} 2100 2140 0 0 {name=l412 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2140 0 0 {name=M104 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2110 0 0 {name=l413 lab=closeI}
C {lab_pin.sym} 2320 2140 0 0 {name=l414 lab=yI}
C {lab_pin.sym} 2360 2170 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 2360 2140 0 0 {name=l416 lab=VSS}
T {limiters A and B with their cascodes and switches} -40 2280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M105 l=0.5u w=150u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l417 lab=VIN}
C {lab_pin.sym} -20 2400 0 0 {name=l418 lab=VLP}
C {lab_pin.sym} 20 2430 0 0 {name=l419 lab=la}
C {lab_pin.sym} 20 2400 0 0 {name=l420 lab=VIN}
T {150 replica units, gate static at VLP} 30 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=M123 l=0.25u w=45u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l421 lab=la}
C {lab_pin.sym} 240 2400 0 0 {name=l422 lab=VLC}
C {lab_pin.sym} 280 2430 0 0 {name=l423 lab=ka}
C {lab_pin.sym} 280 2400 0 0 {name=l424 lab=VIN}
T {150 cascode units, holds the limiter VSD} 290 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=M106 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l425 lab=ka}
C {lab_pin.sym} 500 2400 0 0 {name=l426 lab=openA}
C {lab_pin.sym} 540 2430 0 0 {name=l427 lab=T1}
C {lab_pin.sym} 540 2400 0 0 {name=l428 lab=VIN}
T {1.5 kohm with its source at 0.6 V, slow 0.9 V} 550 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=M107 l=0.5u w=150u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l429 lab=VIN}
C {lab_pin.sym} 760 2400 0 0 {name=l430 lab=VLP}
C {lab_pin.sym} 800 2430 0 0 {name=l431 lab=lb}
C {lab_pin.sym} 800 2400 0 0 {name=l432 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=M124 l=0.25u w=45u ng=150 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l819 lab=lb}
C {lab_pin.sym} 1020 2400 0 0 {name=l820 lab=VLC}
C {lab_pin.sym} 1060 2430 0 0 {name=l821 lab=kb}
C {lab_pin.sym} 1060 2400 0 0 {name=l822 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2400 0 0 {name=M108 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 0 {name=l823 lab=kb}
C {lab_pin.sym} 1280 2400 0 0 {name=l824 lab=openB}
C {lab_pin.sym} 1320 2430 0 0 {name=l825 lab=T2}
C {lab_pin.sym} 1320 2400 0 0 {name=l826 lab=VIN}
T {switch C, node at Vout/2 or (Vin+Vout)/2} -40 2540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2660 0 0 {name=M109 l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l433 lab=B1}
C {lab_pin.sym} -20 2660 0 0 {name=l434 lab=closeC}
C {lab_pin.sym} 20 2690 0 0 {name=l435 lab=T2}
C {lab_pin.sym} 20 2660 0 0 {name=l436 lab=VSS}
T {0.25 um is lowest in resistance at 0.2 V, 0.8 kohm slow} 30 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2660 0 0 {name=M110 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2630 0 0 {name=l437 lab=T2}
C {lab_pin.sym} 240 2660 0 0 {name=l438 lab=openC}
C {lab_pin.sym} 280 2690 0 0 {name=l439 lab=B1}
C {lab_pin.sym} 280 2660 0 0 {name=l440 lab=VIN}
T {carries 1/3 near 0.8 V, 1.3 kohm slow} 290 2700 0 0 0.15 0.15 {}
T {switches D to G at Vout} -40 2800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=M111 l=0.35u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l441 lab=B1}
C {lab_pin.sym} -20 2920 0 0 {name=l442 lab=closeD}
C {lab_pin.sym} 20 2950 0 0 {name=l443 lab=VOUT}
C {lab_pin.sym} 20 2920 0 0 {name=l444 lab=VSS}
T {0.35 um for its lower threshold, 1.4 kohm at 0.4 V, slow 0.9 V} 30 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2920 0 0 {name=M112 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2890 0 0 {name=l445 lab=B1}
C {lab_pin.sym} 240 2920 0 0 {name=l446 lab=openD}
C {lab_pin.sym} 280 2950 0 0 {name=l447 lab=VOUT}
C {lab_pin.sym} 280 2920 0 0 {name=l448 lab=VIN}
T {nearly off at Vout, kept small} 290 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2920 0 0 {name=M113 l=0.35u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2890 0 0 {name=l449 lab=B2}
C {lab_pin.sym} 500 2920 0 0 {name=l450 lab=closeE}
C {lab_pin.sym} 540 2950 0 0 {name=l451 lab=VOUT}
C {lab_pin.sym} 540 2920 0 0 {name=l452 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2920 0 0 {name=M114 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2890 0 0 {name=l453 lab=B2}
C {lab_pin.sym} 760 2920 0 0 {name=l454 lab=openE}
C {lab_pin.sym} 800 2950 0 0 {name=l455 lab=VOUT}
C {lab_pin.sym} 800 2920 0 0 {name=l456 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2920 0 0 {name=M115 l=0.35u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2890 0 0 {name=l457 lab=T1}
C {lab_pin.sym} 1020 2920 0 0 {name=l458 lab=closeF}
C {lab_pin.sym} 1060 2950 0 0 {name=l459 lab=VOUT}
C {lab_pin.sym} 1060 2920 0 0 {name=l460 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2920 0 0 {name=M116 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2890 0 0 {name=l461 lab=T1}
C {lab_pin.sym} 1280 2920 0 0 {name=l462 lab=openF}
C {lab_pin.sym} 1320 2950 0 0 {name=l463 lab=VOUT}
C {lab_pin.sym} 1320 2920 0 0 {name=l464 lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2920 0 0 {name=M117 l=0.35u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2890 0 0 {name=l465 lab=T2}
C {lab_pin.sym} 1540 2920 0 0 {name=l466 lab=closeG}
C {lab_pin.sym} 1580 2950 0 0 {name=l467 lab=VOUT}
C {lab_pin.sym} 1580 2920 0 0 {name=l468 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2920 0 0 {name=M118 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2890 0 0 {name=l469 lab=T2}
C {lab_pin.sym} 1800 2920 0 0 {name=l470 lab=openG}
C {lab_pin.sym} 1840 2950 0 0 {name=l471 lab=VOUT}
C {lab_pin.sym} 1840 2920 0 0 {name=l472 lab=VIN}
T {switches H and I to ground} -40 3060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3180 0 0 {name=M119 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l473 lab=B1}
C {lab_pin.sym} -20 3180 0 0 {name=l474 lab=closeH}
C {lab_pin.sym} 20 3210 0 0 {name=l475 lab=VSS}
C {lab_pin.sym} 20 3180 0 0 {name=l476 lab=VSS}
T {0.66 kohm at slow} 30 3220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3180 0 0 {name=M120 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3150 0 0 {name=l477 lab=B2}
C {lab_pin.sym} 240 3180 0 0 {name=l478 lab=closeI}
C {lab_pin.sym} 280 3210 0 0 {name=l479 lab=VSS}
C {lab_pin.sym} 280 3180 0 0 {name=l480 lab=VSS}
T {output discharge} -40 3320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3440 0 0 {name=M121 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l481 lab=VOUT}
C {lab_pin.sym} -20 3440 0 0 {name=l482 lab=PD}
C {lab_pin.sym} 20 3470 0 0 {name=l483 lab=VSS}
C {lab_pin.sym} 20 3440 0 0 {name=l484 lab=VSS}
T {660 pF from 0.43 V to 20 mV in 2 us at slow} 30 3480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3440 0 0 {name=M122 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3410 0 0 {name=l485 lab=VOUT}
C {lab_pin.sym} 240 3440 0 0 {name=l486 lab=DISCH}
C {lab_pin.sym} 280 3470 0 0 {name=l487 lab=VSS}
C {lab_pin.sym} 280 3440 0 0 {name=l488 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3440 0 0 {name=M125 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3410 0 0 {name=l827 lab=VOUT}
C {lab_pin.sym} 540 3440 0 0 {name=l828 lab=VOUT}
C {lab_pin.sym} 580 3470 0 0 {name=l829 lab=VSS}
C {lab_pin.sym} 580 3440 0 0 {name=l830 lab=VOUT}
T {leakage sink in its own well at VOUT,
four fingers of F and G's PMOS} 590 3480 0 0 0.15 0.15 {}
T {CF1, 80 MIM units of 28.8 um} -40 3580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3700 0 0 {name=CF1[79:0] model=cap_cmim w=28.8e-6 l=28.8e-6 spiceprefix=X}
C {lab_pin.sym} 0 3670 0 0 {name=l489 lab=T1}
C {lab_pin.sym} 0 3730 0 0 {name=l490 lab=B1}
T {1.25 pF each, bottom plate B1 on Metal5} 30 3740 0 0 0.15 0.15 {}
T {CF2, 80 MIM units of 28.8 um} -40 3840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 3960 0 0 {name=CF2[79:0] model=cap_cmim w=28.8e-6 l=28.8e-6 spiceprefix=X}
C {lab_pin.sym} 0 3930 0 0 {name=l649 lab=T2}
C {lab_pin.sym} 0 3990 0 0 {name=l650 lab=B2}
T {1.25 pF each, bottom plate B2 on Metal5} 30 4000 0 0 0.15 0.15 {}
