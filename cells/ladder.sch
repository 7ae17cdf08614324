v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -180 -700 1100 -700 {}
N -180 1060 1100 1060 {}
N 20 -620 20 -650 {}
N 20 -520 20 -490 {}
N 20 -650 20 -700 {}
N 20 -590 20 -550 {}
N -20 -620 -20 -520 {}
N -180 -570 -20 -570 {}
N 220 -620 220 -650 {}
N 220 -650 220 -700 {}
N 20 -570 120 -570 {}
N 120 -570 120 -620 {}
N 120 -620 180 -620 {}
N 220 -590 220 -560 {}
N 220 -500 220 -480 {}
N 220 -420 220 -400 {}
N 220 -340 220 -320 {}
N 220 -260 220 -240 {}
N 220 -180 220 -160 {}
N 220 -100 220 -80 {}
N 220 -20 220 0 {}
N 220 60 220 80 {}
N 220 140 220 160 {}
N 220 220 220 240 {}
N 220 300 220 320 {}
N 220 380 220 400 {}
N 220 460 220 480 {}
N 220 540 220 560 {}
N 220 620 220 640 {}
N 220 700 220 720 {}
N 220 780 220 800 {}
N 220 860 220 880 {}
N 220 940 220 960 {}
N 220 1020 220 1060 {}
N 440 400 500 400 {}
N 700 400 640 400 {}
N 440 640 500 640 {}
N 700 640 640 640 {}
N 220 310 440 310 {}
N 440 310 440 370 {}
N 440 340 700 340 {}
N 700 340 700 370 {}
N 220 550 440 550 {}
N 440 550 440 610 {}
N 440 580 700 580 {}
N 700 580 700 610 {}
N 440 430 440 460 {}
N 440 460 700 460 {}
N 700 460 700 430 {}
N 440 670 440 700 {}
N 440 700 700 700 {}
N 700 700 700 670 {}
N 700 460 900 460 {}
N 900 460 900 700 {}
N 900 700 700 700 {}
N 900 580 1100 580 {}
N 320 400 400 400 {}
N 860 60 860 30 {}
N 860 160 860 190 {}
N 860 30 860 -700 {}
N 860 90 860 130 {}
N 900 60 900 160 {}
N 900 110 960 110 {}
N 860 110 780 110 {}
N 780 110 780 640 {}
N 780 640 740 640 {}
N 740 400 780 400 {}
N 220 310 20 310 {}
N 20 310 20 340 {}
N 220 550 120 550 {}
N 120 550 120 580 {}
N 980 610 980 580 {}
N 20 400 20 1060 {}
N 120 640 120 1060 {}
N 980 670 980 1060 {}
T {ladder} -180 -820 0 0 0.4 0.4 {}
C {iopin.sym} -180 -700 0 1 {name=p1 lab=VIN}
C {iopin.sym} -180 1060 0 1 {name=p2 lab=VSS}
C {ipin.sym} -180 -570 0 0 {name=p3 lab=EN}
C {ipin.sym} 320 400 0 0 {name=p4 lab=SEL}
C {opin.sym} 1100 580 0 0 {name=p5 lab=TAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum devices for leakage} -160 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -620 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, a few kohm on against 2 Mohm of ladder} 310 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 -530 0 0 {name=R1 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 -450 0 0 {name=R2 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 -370 0 0 {name=R3 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 -290 0 0 {name=R4 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 -210 0 0 {name=R5 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 -130 0 0 {name=R6 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 -50 0 0 {name=R7 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 30 0 0 {name=R8 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 110 0 0 {name=R9 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 190 0 0 {name=R10 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 270 0 0 {name=R11 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 350 0 0 {name=R12 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 430 0 0 {name=R13 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 510 0 0 {name=R14 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 590 0 0 {name=R15 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 670 0 0 {name=R16 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 750 0 0 {name=R17 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 830 0 0 {name=R18 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 910 0 0 {name=R19 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 990 0 0 {name=R20 w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {20 equal rhigh units of 100 kohm,
11 then half, 3 then third, 6,
so the taps are 0.45 and 0.30 of VIN
and the ladder draws 0.5 uA
at 1 V while on} -160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 1 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 1 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tap gates, tens of kohm is small
beside the 500 kohm tap source} 420 720 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 400 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 500 640 0 1 {name=l4 lab=VIN}
C {lab_pin.sym} 640 640 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 400 640 0 0 {name=l6 lab=SEL}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 60 0 1 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select inverter} 900 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 1 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 110 0 1 {name=l7 lab=SEL}
C {lab_pin.sym} 860 190 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 20 370 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 120 610 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 980 640 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
T {wire loads of the tap nets} -160 700 0 0 0.2 0.2 {}
