v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -440 0 2300 0 {}
N -440 440 2300 440 {}
N -440 600 2300 600 {}
N -440 1040 2300 1040 {}
N 20 80 20 50 {}
N 20 50 20 0 {}
N 20 110 20 140 {}
N 220 80 220 50 {}
N 220 50 220 0 {}
N 220 110 220 140 {}
N 420 80 420 50 {}
N 420 50 420 0 {}
N 420 110 420 140 {}
N 20 140 600 140 {}
N 420 170 420 140 {}
N 420 230 420 250 {}
N 420 310 420 330 {}
N 420 390 420 440 {}
N 420 200 480 200 {}
N 420 280 480 280 {}
N 420 360 420 390 {}
N 720 80 720 50 {}
N 720 170 780 170 {}
N 720 340 720 370 {}
N 920 340 920 370 {}
N 720 50 720 0 {}
N 720 110 720 140 {}
N 720 200 720 240 {}
N 720 310 720 240 {}
N 920 310 920 240 {}
N 720 370 720 440 {}
N 920 370 920 440 {}
N 600 80 600 340 {}
N 600 80 680 80 {}
N 600 340 680 340 {}
N 1120 140 1120 110 {}
N 1120 340 1120 370 {}
N 1120 110 1120 0 {}
N 1120 370 1120 440 {}
N 1120 170 1120 310 {}
N 1080 140 1080 340 {}
N 1320 140 1320 110 {}
N 1320 340 1320 370 {}
N 1320 110 1320 0 {}
N 1320 370 1320 440 {}
N 1320 170 1320 310 {}
N 1280 140 1280 340 {}
N 720 240 1080 240 {}
N 1120 240 1280 240 {}
N 1200 240 1200 40 {}
N 1200 40 1240 40 {}
N 1320 240 1480 240 {}
N 1400 240 1400 40 {}
N 1400 40 1440 40 {}
N 1520 140 1520 110 {}
N 1520 340 1520 370 {}
N 1520 110 1520 0 {}
N 1520 370 1520 440 {}
N 1520 170 1520 310 {}
N 1480 140 1480 340 {}
N 1720 140 1720 110 {}
N 1720 340 1720 370 {}
N 1720 110 1720 0 {}
N 1720 370 1720 440 {}
N 1720 170 1720 310 {}
N 1680 140 1680 340 {}
N 1520 240 1680 240 {}
N 1920 140 1920 110 {}
N 1920 340 1920 370 {}
N 1920 110 1920 0 {}
N 1920 370 1920 440 {}
N 1920 170 1920 310 {}
N 1880 140 1880 340 {}
N 1720 240 1880 240 {}
N 2120 140 2120 110 {}
N 2120 340 2120 370 {}
N 2120 110 2120 0 {}
N 2120 370 2120 440 {}
N 2120 170 2120 310 {}
N 2080 140 2080 340 {}
N 1920 240 2080 240 {}
N 2120 240 2260 240 {}
N -440 200 380 200 {}
N -440 280 380 280 {}
N -440 360 380 360 {}
N 20 680 20 650 {}
N 20 650 20 600 {}
N 20 710 20 740 {}
N 220 680 220 650 {}
N 220 650 220 600 {}
N 220 710 220 740 {}
N 420 680 420 650 {}
N 420 650 420 600 {}
N 420 710 420 740 {}
N 20 740 600 740 {}
N 420 770 420 740 {}
N 420 830 420 850 {}
N 420 910 420 930 {}
N 420 990 420 1040 {}
N 420 800 480 800 {}
N 420 880 480 880 {}
N 420 960 420 990 {}
N 720 680 720 650 {}
N 720 770 780 770 {}
N 720 940 720 970 {}
N 920 940 920 970 {}
N 720 650 720 600 {}
N 720 710 720 740 {}
N 720 800 720 840 {}
N 720 910 720 840 {}
N 920 910 920 840 {}
N 720 970 720 1040 {}
N 920 970 920 1040 {}
N 600 680 600 940 {}
N 600 680 680 680 {}
N 600 940 680 940 {}
N 1120 740 1120 710 {}
N 1120 940 1120 970 {}
N 1120 710 1120 600 {}
N 1120 970 1120 1040 {}
N 1120 770 1120 910 {}
N 1080 740 1080 940 {}
N 1320 740 1320 710 {}
N 1320 940 1320 970 {}
N 1320 710 1320 600 {}
N 1320 970 1320 1040 {}
N 1320 770 1320 910 {}
N 1280 740 1280 940 {}
N 720 840 1080 840 {}
N 1120 840 1280 840 {}
N 1200 840 1200 640 {}
N 1200 640 1240 640 {}
N 1320 840 1480 840 {}
N 1400 840 1400 640 {}
N 1400 640 1440 640 {}
N 1520 740 1520 710 {}
N 1520 940 1520 970 {}
N 1520 710 1520 600 {}
N 1520 970 1520 1040 {}
N 1520 770 1520 910 {}
N 1480 740 1480 940 {}
N 1720 740 1720 710 {}
N 1720 940 1720 970 {}
N 1720 710 1720 600 {}
N 1720 970 1720 1040 {}
N 1720 770 1720 910 {}
N 1680 740 1680 940 {}
N 1520 840 1680 840 {}
N 1920 740 1920 710 {}
N 1920 940 1920 970 {}
N 1920 710 1920 600 {}
N 1920 970 1920 1040 {}
N 1920 770 1920 910 {}
N 1880 740 1880 940 {}
N 1720 840 1880 840 {}
N 2120 740 2120 710 {}
N 2120 940 2120 970 {}
N 2120 710 2120 600 {}
N 2120 970 2120 1040 {}
N 2120 770 2120 910 {}
N 2080 740 2080 940 {}
N 1920 840 2080 840 {}
N 2120 840 2260 840 {}
N -220 740 -220 710 {}
N -220 940 -220 970 {}
N -220 710 -220 600 {}
N -220 970 -220 1040 {}
N -220 770 -220 910 {}
N -260 740 -260 940 {}
N -320 840 -260 840 {}
N -220 840 -120 840 {}
N -120 840 -120 800 {}
N -120 800 380 800 {}
N -120 800 -120 680 {}
N -120 680 -20 680 {}
T {nonoverlap} -440 -120 0 0 0.4 0.4 {}
C {iopin.sym} -440 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -440 1040 0 1 {name=p2 lab=VSS}
C {ipin.sym} -440 200 0 0 {name=p3 lab=PHI}
C {ipin.sym} -440 280 0 0 {name=p4 lab=RUN}
C {ipin.sym} -440 360 0 0 {name=p5 lab=CMP}
C {opin.sym} 1440 40 0 0 {name=p6 lab=P1}
C {opin.sym} 1240 40 0 0 {name=p7 lab=P1B}
C {opin.sym} 1440 640 0 0 {name=p8 lab=P2}
C {opin.sym} 1240 640 0 0 {name=p9 lab=P2B}
C {lab_pin.sym} -440 440 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -440 600 0 0 {name=l2 lab=VIN}
T {phase request, gated by RUN and CMP ahead of the dead time} -40 -60 0 0 0.3 0.3 {}
T {cross-coupled NOR, fed back from the far output} 640 -60 0 0 0.3 0.3 {}
T {output buffers} 1060 -60 0 0 0.3 0.3 {}
T {dead-time delay chains} 1460 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-ups} -60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, twice the width} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 480 280 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=PHI}
C {lab_pin.sym} 180 80 0 0 {name=l6 lab=RUN}
C {lab_pin.sym} 380 80 0 0 {name=l7 lab=CMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 80 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series} 760 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 170 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l8 lab=VIN}
C {lab_pin.sym} 680 170 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 880 340 0 0 {name=l10 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 140 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nine driver inputs and wiring, about 30 fF} 1130 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 340 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 140 0 0 {name=M31 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four 0.5 um stages, 4.9 ns slow drawn} 1540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=M32 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 140 0 0 {name=M33 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 340 0 0 {name=M34 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 140 0 0 {name=M35 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 340 0 0 {name=M36 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 140 0 0 {name=M37 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 340 0 0 {name=M38 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 240 0 1 {name=l11 lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-ups} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, twice the width} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 480 880 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 180 680 0 0 {name=l14 lab=RUN}
C {lab_pin.sym} 380 880 0 0 {name=l15 lab=RUN}
C {lab_pin.sym} 380 680 0 0 {name=l16 lab=CMP}
C {lab_pin.sym} 380 960 0 0 {name=l17 lab=CMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 680 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two in series} 760 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 770 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 940 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 940 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 680 770 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 880 940 0 0 {name=l20 lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 740 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 940 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 740 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 940 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 740 0 0 {name=M39 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 940 0 0 {name=M40 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 740 0 0 {name=M41 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 940 0 0 {name=M42 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 740 0 0 {name=M43 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 940 0 0 {name=M44 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 740 0 0 {name=M45 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 940 0 0 {name=M46 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 840 0 1 {name=l21 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 740 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one gate load} -200 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 940 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 840 0 0 {name=l22 lab=PHI}
