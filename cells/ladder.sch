v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ladder} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=SEL}
C {opin.sym} -200 -280 0 0 {name=p5 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l8 lab=VSS}
T {enable inverter, minimum devices for leakage} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 20 -80 0 0 {name=l10 lab=VIN}
C {lab_pin.sym} -20 -80 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 20 -50 0 0 {name=l12 lab=top}
T {header, a few kohm on against 2 Mohm of ladder} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=VIN}
C {lab_pin.sym} 220 -300 0 0 {name=l14 lab=VIN}
C {lab_pin.sym} 180 -300 0 0 {name=l15 lab=SEL}
C {lab_pin.sym} 220 -270 0 0 {name=l16 lab=SELB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=SELB}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 220 -200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 -170 0 0 {name=l20 lab=VSS}
T {select inverter} 260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l21 lab=half}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=SEL}
C {lab_pin.sym} 220 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l24 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=half}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VIN}
C {lab_pin.sym} 220 230 0 0 {name=l28 lab=TAP}
T {tap gates, tens of kohm is small beside the 500 kohm tap source} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l29 lab=third}
C {lab_pin.sym} 280 100 0 0 {name=l30 lab=SELB}
C {lab_pin.sym} 320 100 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 130 0 0 {name=l32 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l33 lab=third}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=SEL}
C {lab_pin.sym} 320 200 0 0 {name=l35 lab=VIN}
C {lab_pin.sym} 320 230 0 0 {name=l36 lab=TAP}
C {sg13g2_pr/cap_cpara.sym} 500 150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l37 lab=half}
C {lab_pin.sym} 500 180 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 580 150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l39 lab=third}
C {lab_pin.sym} 580 180 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 150 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 660 120 0 0 {name=l41 lab=TAP}
C {lab_pin.sym} 660 180 0 0 {name=l42 lab=VSS}
T {wire loads of the tap nets} 500 200 0 0 0.2 0.2 {}
T {20 equal rhigh units of 100 kohm, 11 then half, 3 then third, 6, so the taps are 0.45 and 0.30 of VIN and the ladder draws 0.5 uA at 1 V while on} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l100 lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l101 lab=n1}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R2 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l102 lab=n1}
C {lab_pin.sym} 480 30 0 0 {name=l103 lab=n2}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R3 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l104 lab=n2}
C {lab_pin.sym} 560 30 0 0 {name=l105 lab=n3}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=R4 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l106 lab=n3}
C {lab_pin.sym} 640 30 0 0 {name=l107 lab=n4}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=R5 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l108 lab=n4}
C {lab_pin.sym} 720 30 0 0 {name=l109 lab=n5}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R6 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l110 lab=n5}
C {lab_pin.sym} 800 30 0 0 {name=l111 lab=n6}
C {sg13g2_pr/rhigh.sym} 880 0 0 0 {name=R7 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l112 lab=n6}
C {lab_pin.sym} 880 30 0 0 {name=l113 lab=n7}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=R8 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l114 lab=n7}
C {lab_pin.sym} 960 30 0 0 {name=l115 lab=n8}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R9 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l116 lab=n8}
C {lab_pin.sym} 1040 30 0 0 {name=l117 lab=n9}
C {sg13g2_pr/rhigh.sym} 1120 0 0 0 {name=R10 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l118 lab=n9}
C {lab_pin.sym} 1120 30 0 0 {name=l119 lab=n10}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R11 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l120 lab=n10}
C {lab_pin.sym} 1200 30 0 0 {name=l121 lab=half}
C {sg13g2_pr/rhigh.sym} 1280 0 0 0 {name=R12 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l122 lab=half}
C {lab_pin.sym} 1280 30 0 0 {name=l123 lab=n12}
C {sg13g2_pr/rhigh.sym} 1360 0 0 0 {name=R13 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l124 lab=n12}
C {lab_pin.sym} 1360 30 0 0 {name=l125 lab=n13}
C {sg13g2_pr/rhigh.sym} 1440 0 0 0 {name=R14 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l126 lab=n13}
C {lab_pin.sym} 1440 30 0 0 {name=l127 lab=third}
C {sg13g2_pr/rhigh.sym} 1520 0 0 0 {name=R15 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l128 lab=third}
C {lab_pin.sym} 1520 30 0 0 {name=l129 lab=n15}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R16 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l130 lab=n15}
C {lab_pin.sym} 1600 30 0 0 {name=l131 lab=n16}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=R17 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l132 lab=n16}
C {lab_pin.sym} 1680 30 0 0 {name=l133 lab=n17}
C {sg13g2_pr/rhigh.sym} 1760 0 0 0 {name=R18 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l134 lab=n17}
C {lab_pin.sym} 1760 30 0 0 {name=l135 lab=n18}
C {sg13g2_pr/rhigh.sym} 1840 0 0 0 {name=R19 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l136 lab=n18}
C {lab_pin.sym} 1840 30 0 0 {name=l137 lab=n19}
C {sg13g2_pr/rhigh.sym} 1920 0 0 0 {name=R20 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l138 lab=n19}
C {lab_pin.sym} 1920 30 0 0 {name=l139 lab=VSS}
