v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 0 7000 0 {}
N -200 1440 7000 1440 {}
N 20 100 20 70 {}
N 20 230 20 260 {}
N 20 70 20 0 {}
N 20 260 20 1440 {}
N 20 130 20 200 {}
N -20 100 -20 230 {}
N -200 165 -20 165 {}
N 20 165 100 165 {}
N 420 100 420 70 {}
N 420 400 420 430 {}
N 280 300 280 330 {}
N 420 300 480 300 {}
N 420 70 420 0 {}
N 420 430 420 1440 {}
N 280 330 280 1440 {}
N 420 130 420 270 {}
N 420 330 420 370 {}
N 380 300 380 240 {}
N 380 240 420 240 {}
N 380 400 380 350 {}
N 380 350 420 350 {}
N 280 270 280 200 {}
N 280 200 420 200 {}
N 620 100 620 70 {}
N 780 100 780 70 {}
N 980 100 980 70 {}
N 620 70 620 0 {}
N 780 70 780 0 {}
N 980 70 980 0 {}
N 820 100 940 100 {}
N 880 100 880 160 {}
N 620 130 620 160 {}
N 620 160 780 160 {}
N 780 160 880 160 {}
N 780 300 840 300 {}
N 780 400 840 400 {}
N 780 500 720 500 {}
N 980 500 980 530 {}
N 1120 500 1120 530 {}
N 780 130 780 270 {}
N 780 330 780 370 {}
N 780 430 780 470 {}
N 780 530 780 590 {}
N 780 650 780 1440 {}
N 980 530 980 1440 {}
N 1120 530 1120 1440 {}
N 980 130 980 470 {}
N 820 500 940 500 {}
N 880 500 880 440 {}
N 880 440 980 440 {}
N 980 440 1200 440 {}
N 1120 440 1120 470 {}
N 420 200 680 200 {}
N 680 200 680 400 {}
N 680 400 740 400 {}
N 1320 100 1320 70 {}
N 1320 400 1320 430 {}
N 1520 400 1520 430 {}
N 1320 300 1380 300 {}
N 1520 300 1580 300 {}
N 1320 70 1320 0 {}
N 1320 130 1320 270 {}
N 1200 150 1320 150 {}
N 1320 330 1320 370 {}
N 1200 440 1200 300 {}
N 1200 300 1280 300 {}
N 1320 210 1460 210 {}
N 1460 210 1460 300 {}
N 1460 300 1480 300 {}
N 1520 330 1520 370 {}
N 1520 270 1520 240 {}
N 1920 100 1920 70 {}
N 1920 400 1920 430 {}
N 1780 300 1780 330 {}
N 1920 300 1980 300 {}
N 1920 70 1920 0 {}
N 1920 130 1920 270 {}
N 1920 330 1920 370 {}
N 1880 300 1880 240 {}
N 1880 240 1920 240 {}
N 1880 400 1880 350 {}
N 1880 350 1920 350 {}
N 1780 270 1780 200 {}
N 1780 200 1920 200 {}
N 1920 230 2060 230 {}
N 2220 70 2220 0 {}
N 2220 130 2220 170 {}
N 2220 230 2220 270 {}
N 2220 330 2220 370 {}
N 2220 430 2220 470 {}
N 2220 530 2220 570 {}
N 2220 630 2220 670 {}
N 2220 730 2220 770 {}
N 2220 100 2180 100 {}
N 2220 200 2180 200 {}
N 2220 300 2180 300 {}
N 2220 400 2180 400 {}
N 2220 500 2180 500 {}
N 2220 600 2180 600 {}
N 2220 700 2180 700 {}
N 2220 800 2180 800 {}
N 2260 100 2280 100 {}
N 2260 200 2280 200 {}
N 2260 300 2280 300 {}
N 2260 400 2280 400 {}
N 2260 500 2280 500 {}
N 2260 600 2280 600 {}
N 2260 700 2280 700 {}
N 2260 800 2280 800 {}
N 2280 100 2280 800 {}
N 2220 900 2250 900 {}
N 2220 1150 2280 1150 {}
N 2220 1250 2280 1250 {}
N 2220 1350 2220 1380 {}
N 2220 830 2220 870 {}
N 2220 930 2220 980 {}
N 2220 1040 2220 1120 {}
N 2220 1180 2220 1220 {}
N 2220 1280 2220 1320 {}
N 2220 1380 2220 1440 {}
N 2060 230 2060 1250 {}
N 2060 1250 2180 1250 {}
N 2220 1080 2140 1080 {}
N 2140 1080 2140 900 {}
N 2140 900 2180 900 {}
N 2220 950 2320 950 {}
N 2320 950 2320 60 {}
N 2280 800 2320 800 {}
N 2740 1120 2740 1090 {}
N 2220 1080 2400 1080 {}
N 2400 1080 2400 1120 {}
N 2400 1180 2400 1200 {}
N 2400 1200 3380 1200 {}
N 2600 1220 2600 1200 {}
N 2740 1150 2740 1200 {}
N 2460 60 2460 30 {}
N 2460 150 2500 150 {}
N 2460 240 2500 240 {}
N 2460 30 2460 0 {}
N 2460 90 2460 120 {}
N 2460 180 2460 210 {}
N 2460 270 2460 300 {}
N 2320 60 2420 60 {}
N 2320 300 3000 300 {}
N 2800 300 2800 330 {}
N 2960 150 2960 120 {}
N 2960 120 2960 0 {}
N 2960 180 2960 300 {}
N 3120 100 3120 70 {}
N 3220 400 3220 430 {}
N 3120 70 3120 0 {}
N 3120 130 3120 370 {}
N 3220 370 3220 300 {}
N 3220 300 3120 300 {}
N 3420 100 3420 70 {}
N 3420 370 3420 400 {}
N 3620 370 3620 400 {}
N 3420 200 3460 200 {}
N 3420 70 3420 0 {}
N 3420 130 3420 170 {}
N 3420 230 3420 340 {}
N 3420 280 3620 280 {}
N 3620 280 3620 340 {}
N 3120 250 3340 250 {}
N 3380 200 3340 200 {}
N 3340 200 3340 370 {}
N 3340 370 3380 370 {}
N 3800 150 3800 120 {}
N 3800 350 3800 380 {}
N 3800 120 3800 0 {}
N 3800 180 3800 320 {}
N 3760 150 3760 350 {}
N 3620 280 3760 280 {}
N 3800 280 3840 280 {}
N 3980 150 3980 120 {}
N 3980 350 3980 380 {}
N 3980 120 3980 0 {}
N 3980 180 3980 320 {}
N 3940 150 3940 350 {}
N 3800 280 3940 280 {}
N 3980 280 4020 280 {}
N 4160 150 4160 120 {}
N 4160 350 4160 380 {}
N 4160 120 4160 0 {}
N 4160 180 4160 320 {}
N 4120 150 4120 350 {}
N 3980 280 4120 280 {}
N 4160 280 4200 280 {}
N 3000 370 3000 300 {}
N 3000 430 3000 520 {}
N 3000 520 4200 520 {}
N 3200 620 3240 620 {}
N 3200 720 3240 720 {}
N 3200 820 3200 850 {}
N 3200 520 3200 590 {}
N 3200 650 3200 690 {}
N 3200 750 3200 790 {}
N 3000 700 3040 700 {}
N 3000 800 3000 830 {}
N 3000 960 3040 960 {}
N 3000 1060 3000 1090 {}
N 3000 730 3000 770 {}
N 3000 745 3100 745 {}
N 3100 745 3100 720 {}
N 3100 720 3160 720 {}
N 3000 990 3000 1030 {}
N 3000 1005 3120 1005 {}
N 3120 1005 3120 820 {}
N 3120 820 3160 820 {}
N 3480 620 3520 620 {}
N 3980 620 4020 620 {}
N 3700 620 3660 620 {}
N 4200 620 4160 620 {}
N 3480 520 3480 590 {}
N 3700 520 3700 590 {}
N 3480 650 3480 680 {}
N 3480 680 3700 680 {}
N 3700 680 3700 650 {}
N 3980 520 3980 590 {}
N 4200 520 4200 590 {}
N 3980 650 3980 680 {}
N 3980 680 4200 680 {}
N 4200 680 4200 650 {}
N 3540 680 3540 1200 {}
N 3540 1200 3380 1200 {}
N 4080 680 4080 720 {}
N 4460 220 4720 220 {}
N 4500 220 4500 270 {}
N 4500 330 4500 1440 {}
N 4660 220 4660 270 {}
N 4660 300 4660 330 {}
N 4660 330 4660 1440 {}
N 4720 0 4720 70 {}
N 4720 70 4720 100 {}
N 4720 130 4720 370 {}
N 4720 400 4720 430 {}
N 4720 430 4720 1440 {}
N 4720 250 4860 250 {}
N 4760 400 4900 400 {}
N 4900 180 4900 220 {}
N 4900 180 4940 180 {}
N 4900 250 4940 250 {}
N 4900 280 4900 470 {}
N 4900 440 4940 440 {}
N 4900 530 4900 1440 {}
N 5180 0 5180 800 {}
N 5220 0 5220 70 {}
N 5220 130 5220 170 {}
N 5220 230 5220 270 {}
N 5220 330 5220 370 {}
N 5220 430 5220 470 {}
N 5220 530 5220 570 {}
N 5220 630 5220 670 {}
N 5220 730 5220 770 {}
N 5220 830 5220 870 {}
N 5180 100 5220 100 {}
N 5180 200 5220 200 {}
N 5180 300 5220 300 {}
N 5180 400 5220 400 {}
N 5180 500 5220 500 {}
N 5180 600 5220 600 {}
N 5180 700 5220 700 {}
N 5180 800 5220 800 {}
N 5260 100 5280 100 {}
N 5260 200 5280 200 {}
N 5260 300 5280 300 {}
N 5260 400 5280 400 {}
N 5260 500 5280 500 {}
N 5260 600 5280 600 {}
N 5260 700 5280 700 {}
N 5260 800 5280 800 {}
N 5280 100 5280 800 {}
N 5220 900 5250 900 {}
N 5220 930 5220 960 {}
N 5220 960 5340 960 {}
N 5340 300 5340 960 {}
N 5280 300 7000 300 {}
N 5420 0 5420 210 {}
N 5520 0 5520 210 {}
N 5620 0 5620 210 {}
N 5720 0 5720 210 {}
N 5420 270 5420 300 {}
N 5520 270 5520 300 {}
N 5620 270 5620 300 {}
N 5720 270 5720 300 {}
N 5860 0 5860 120 {}
N 5860 120 5860 150 {}
N 5860 180 5860 300 {}
N 5980 60 5980 300 {}
N 5980 60 6080 60 {}
N 6120 0 6120 30 {}
N 6120 30 6120 60 {}
N 6120 90 6120 130 {}
N 6120 190 6120 230 {}
N 6120 290 6120 300 {}
N 6160 0 6160 260 {}
N 6120 160 6160 160 {}
N 6120 260 6160 260 {}
N 6160 400 6420 400 {}
N 6220 400 6220 430 {}
N 6420 400 6420 430 {}
N 6220 460 6260 460 {}
N 6380 460 6420 460 {}
N 6220 490 6220 520 {}
N 6420 490 6420 520 {}
N 6220 520 6520 520 {}
N 6520 520 6520 670 {}
N 6520 600 6600 600 {}
N 6520 700 6520 730 {}
N 6520 730 6520 1440 {}
N 6640 540 6640 570 {}
N 6640 600 6680 600 {}
N 6640 630 6640 710 {}
N 6640 670 6680 670 {}
N 6640 770 6640 830 {}
N 6640 860 6640 890 {}
N 6640 890 6640 1440 {}
T {bias} -200 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VIN}
C {iopin.sym} -200 1440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 165 0 0 {name=p3 lab=PD}
C {opin.sym} 7000 300 0 0 {name=p5 lab=VLP}
C {opin.sym} 7000 360 0 0 {name=p6 lab=VLC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum size leaks least} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 165 0 1 {name=l1 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 / 4} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two VGS for the cascode gates} 300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M11 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VC, cascodes off} 160 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 300 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l3 lab=VBM}
C {lab_pin.sym} 240 300 0 0 {name=l4 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamps VBM to VIN} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 1 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias unit, W/L 4 for weak inversion} 800 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias unit} 1000 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l5 lab=PDB}
C {lab_pin.sym} 620 160 0 0 {name=l6 lab=VBM}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {blocks M4 leakage
in power-down} 800 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, VDS of M4
near that of M3} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 1 {name=M4 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 units, bulk at VSS,
so I0 R = UT ln 8} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit, weak inversion
at I0 = 25 nA} 990 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 620 0 0 {name=R1 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=219 m=1}
T {2.3 Mohm, PTAT over rppd} 800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps NB to VSS} 1140 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 840 400 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 720 500 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 740 300 0 0 {name=l10 lab=PDB}
C {lab_pin.sym} 1080 500 0 0 {name=l11 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {arms ST in power-down} 1340 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 180 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
T {arms ST on a supply ramp} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M23 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 units, disarms ST
once current flows} 1180 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {no disarm path in power-down} 1340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up pull on VBM} 1600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M21 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {limits the pull to a few I0,
off in power-down} 1600 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 300 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1580 300 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1280 100 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} 1280 400 0 0 {name=l15 lab=PDB}
C {lab_pin.sym} 1480 400 0 0 {name=l16 lab=PDB}
C {lab_pin.sym} 1200 210 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 1320 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1520 430 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1200 440 0 1 {name=l20 lab=NB}
C {lab_pin.sym} 1520 240 0 0 {name=l21 lab=VBM}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=M43 l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 / 2, fast boost cascode gate} 1940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=M44 l=1u w=2.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.4 times wider than the M13 density needs,
so NC sits 6 to 10 mV under NB} 1720 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=M45 l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {density of M3} 1940 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps VCR} 1660 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 300 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1880 100 0 0 {name=l23 lab=VBM}
C {lab_pin.sym} 1740 300 0 0 {name=l24 lab=PD}
C {lab_pin.sym} 1920 430 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1780 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 2060 230 0 1 {name=l27 lab=VCR}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 100 0 1 {name=M15 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half-strength replica, 8 in series of 4 units,
at 2 I0 = 50 nA, the current density of the limiters} 1700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 1 {name=M57 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 300 0 1 {name=M58 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 1 {name=M59 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 500 0 1 {name=M60 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 1 {name=M61 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 700 0 1 {name=M62 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 800 0 1 {name=M63 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M57 to M63: replica stack, as M15} 1800 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 100 0 0 {name=l28 lab=VIN}
C {lab_pin.sym} 2180 200 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 2180 300 0 0 {name=l30 lab=VIN}
C {lab_pin.sym} 2180 400 0 0 {name=l31 lab=VIN}
C {lab_pin.sym} 2180 500 0 0 {name=l32 lab=VIN}
C {lab_pin.sym} 2180 600 0 0 {name=l33 lab=VIN}
C {lab_pin.sym} 2180 700 0 0 {name=l34 lab=VIN}
C {lab_pin.sym} 2180 800 0 0 {name=l35 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=M38 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode unit, VSG close to
that of a limiter unit} 1840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 1010 0 0 {name=R2 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=359 m=1}
T {3.8 Mohm, limiter VSD of
4 to 5 UT at 2 I0, PTAT} 1840 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1150 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {blocks leakage in power-down,
1 um for headroom at VLCR} 1840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1250 0 0 {name=M13 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, holds the sink
at the VDS of M3} 1840 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1350 0 0 {name=M12 l=2u w=4.06u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two NB units, 2 I0, 1.5% wider
to offset the stacked replica and wiring} 1840 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 2250 900 0 1 {name=l36 lab=VIN}
C {lab_pin.sym} 2280 1150 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2280 1250 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2180 1150 0 0 {name=l39 lab=PDB}
C {lab_pin.sym} 2180 1350 0 0 {name=l40 lab=NB}
C {sg13g2_pr/rhigh.sym} 2400 1150 0 0 {name=R4 w=0.5u l=20u model=rhigh body=VSS spiceprefix=X b=119 m=1}
T {about 7 Mohm, keeps the cascode gate charge
and VIN steps off R2} 2520 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1250 0 0 {name=C7 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1.0 pF to VIN, takes the cascode gate charge} 2480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1120 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamps VLC to VIN} 2760 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 1280 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 2740 1090 0 0 {name=l42 lab=VIN}
C {lab_pin.sym} 2700 1120 0 0 {name=l43 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 60 0 0 {name=M33 l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 limiter units join the replica} 2520 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 150 0 0 {name=M39 l=0.25u w=3u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 cascode units for the boost} 2520 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 240 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost switch} 2520 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 150 0 1 {name=l44 lab=VIN}
C {lab_pin.sym} 2500 240 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 2420 150 0 0 {name=l46 lab=VLCR}
C {lab_pin.sym} 2420 240 0 0 {name=l47 lab=BOOSTB}
C {lab_pin.sym} 2320 500 0 1 {name=l48 lab=VLPM}
C {sg13g2_pr/cap_cmim.sym} 2800 360 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF on VLPM} 2740 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 390 0 0 {name=l49 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 150 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamps VLPM to VIN} 2960 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 150 0 0 {name=l50 lab=PDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 100 0 0 {name=M25 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one limiter unit on VLP
charges CT at 0.1 uA} 3140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 400 0 0 {name=C3 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
T {0.73 pF, the boost ends about
2 us after VLP has settled} 3150 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {timer reset} 3240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 3080 100 0 0 {name=l51 lab=VLP}
C {lab_pin.sym} 3120 430 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 3180 400 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 3220 430 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BST = NOR of CT and PD, a slow edge} 3400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=M28 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, limits the current while CT crosses} 3500 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 370 0 0 {name=M29 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 370 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 200 0 1 {name=l55 lab=VIN}
C {lab_pin.sym} 3380 100 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 3580 370 0 0 {name=l57 lab=PD}
C {lab_pin.sym} 3420 400 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 3620 400 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 150 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 350 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 380 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 3840 280 0 1 {name=l61 lab=BOOSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 150 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BOOST, a sharp edge for the switches} 3860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 350 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 380 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 4020 280 0 1 {name=l63 lab=BOOST}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 150 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BOOSTD, rises after BOOST falls} 4080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 350 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4160 380 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 4200 280 0 1 {name=l65 lab=BOOSTD}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=R3 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=17 m=1}
T {R2 / 20, carries the boost sink} 2700 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 620 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink drain switch, the long sink
leaks at 70 C with its gate low} 3230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 720 0 0 {name=M36 l=0.75u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, wide so that the sink
keeps its VDS at fast and 0.9 V} 3230 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 820 0 0 {name=M35 l=2u w=78u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
T {39 units, 2.5% under 20 times 2 I0\nfor the drop of M35 at its VDS} 3230 860 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 620 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3240 720 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3200 850 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 3160 620 0 0 {name=l69 lab=BOOST}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 700 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {connects the cascode gate
to VCR in the boost} 2700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 800 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {and off VCR afterwards} 2800 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 960 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {connects the sink gate
to NB in the boost} 2700 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1060 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the sink off by its gate,
so its channel charge stays off NB} 3080 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 700 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 3040 960 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 3000 670 0 0 {name=l72 lab=VCR}
C {lab_pin.sym} 2960 700 0 0 {name=l73 lab=BOOST}
C {lab_pin.sym} 2960 800 0 0 {name=l74 lab=BOOSTD}
C {lab_pin.sym} 2960 960 0 0 {name=l75 lab=BOOST}
C {lab_pin.sym} 2960 1060 0 0 {name=l76 lab=BOOSTD}
C {lab_pin.sym} 3000 830 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 3000 930 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 3000 1090 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 620 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VLB equals VLC in the boost, no DC current} 3420 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 620 0 1 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 620 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives VLCR as well,
R2 alone would take microseconds} 3940 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4220 620 0 1 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 620 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 4020 620 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 3660 620 0 0 {name=l82 lab=VIN}
C {lab_pin.sym} 4160 620 0 0 {name=l83 lab=VIN}
C {lab_pin.sym} 3440 620 0 0 {name=l84 lab=BOOST}
C {lab_pin.sym} 3740 620 0 1 {name=l85 lab=BOOSTB}
C {lab_pin.sym} 3940 620 0 0 {name=l86 lab=BOOST}
C {lab_pin.sym} 4240 620 0 1 {name=l87 lab=BOOSTB}
C {lab_pin.sym} 3200 1200 0 1 {name=l88 lab=VLC}
C {lab_pin.sym} 2300 1080 0 1 {name=l89 lab=VLCR}
C {lab_pin.sym} 4080 720 0 1 {name=l90 lab=VLCR}
C {lab_wire.sym} 550 200 0 0 {name=l91 sig_type=std_logic lab=VC}
C {lab_wire.sym} 400 350 0 0 {name=l92 sig_type=std_logic lab=VC2}
C {lab_wire.sym} 780 352 0 0 {name=l93 sig_type=std_logic lab=N5}
C {lab_wire.sym} 780 452 0 0 {name=l94 sig_type=std_logic lab=N4}
C {lab_wire.sym} 780 575 0 0 {name=l95 sig_type=std_logic lab=NR}
C {lab_wire.sym} 1390 210 0 0 {name=l96 sig_type=std_logic lab=ST}
C {lab_wire.sym} 1320 358 0 0 {name=l97 sig_type=std_logic lab=NS}
C {lab_wire.sym} 1520 358 0 0 {name=l98 sig_type=std_logic lab=NL}
C {lab_wire.sym} 1900 350 0 0 {name=l99 sig_type=std_logic lab=VCR2}
C {lab_wire.sym} 2220 155 0 1 {name=l100 sig_type=std_logic lab=LM1}
C {lab_wire.sym} 2220 255 0 1 {name=l101 sig_type=std_logic lab=LM2}
C {lab_wire.sym} 2220 355 0 1 {name=l102 sig_type=std_logic lab=LM3}
C {lab_wire.sym} 2220 455 0 1 {name=l103 sig_type=std_logic lab=LM4}
C {lab_wire.sym} 2220 555 0 1 {name=l104 sig_type=std_logic lab=LM5}
C {lab_wire.sym} 2220 655 0 1 {name=l105 sig_type=std_logic lab=LM6}
C {lab_wire.sym} 2220 755 0 1 {name=l106 sig_type=std_logic lab=LM7}
C {lab_wire.sym} 2220 855 0 1 {name=l107 sig_type=std_logic lab=LM}
C {lab_wire.sym} 2220 1205 0 0 {name=l108 sig_type=std_logic lab=N12}
C {lab_wire.sym} 2220 1305 0 0 {name=l109 sig_type=std_logic lab=NC}
C {lab_wire.sym} 2460 110 0 0 {name=l110 sig_type=std_logic lab=NU}
C {lab_wire.sym} 2460 200 0 0 {name=l111 sig_type=std_logic lab=NUC}
C {lab_wire.sym} 3170 300 0 0 {name=l112 sig_type=std_logic lab=CT}
C {lab_wire.sym} 3420 155 0 0 {name=l113 sig_type=std_logic lab=NX}
C {lab_wire.sym} 3700 280 0 0 {name=l114 sig_type=std_logic lab=BST}
C {lab_wire.sym} 3100 520 0 0 {name=l115 sig_type=std_logic lab=VLB}
C {lab_wire.sym} 3200 675 0 0 {name=l116 sig_type=std_logic lab=NBD}
C {lab_wire.sym} 3200 775 0 0 {name=l117 sig_type=std_logic lab=NBC}
C {lab_wire.sym} 3050 745 0 0 {name=l118 sig_type=std_logic lab=VCB}
C {lab_wire.sym} 3060 1005 0 0 {name=l119 sig_type=std_logic lab=NBB}
T {threshold over R for the limiters} 4460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 100 0 0 {name=M64 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two bias units, 2 I0 = 50 nA, PTAT} 4740 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 4680 100 0 0 {name=l120 lab=VBM}
C {sg13g2_pr/cap_cmim.sym} 4500 300 0 0 {name=C11 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {0.15 pF, phase margin
of the X-Y loop
about 65 degrees} 4320 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 4460 220 0 0 {name=l121 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 300 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamps Y
to VSS} 4550 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 4620 300 0 0 {name=l122 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 400 0 1 {name=M65 l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MD, moderate inversion,
X tracks rppd} 4735 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4880 250 0 0 {name=M66 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MF, follower at 0.1 uA, about 0.1 V
of VDS at slow and 0.9 V} 4920 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 4940 180 0 1 {name=l123 lab=VLP}
C {lab_pin.sym} 4940 250 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 4940 440 0 1 {name=l125 lab=X}
C {sg13g2_pr/rppd.sym} 4900 500 0 0 {name=R5 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=345 m=1}
T {3.6 Mohm, I_R = X / R5 = 0.1 uA
drawn from VLP through the replica} 4920 620 0 0 0.2 0.2 {}
T {limiter replica} 5160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 100 0 1 {name=M68 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 in series of 8 units, the strength
of one limiter unit on 32 um2} 5360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 200 0 1 {name=M69 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 300 0 1 {name=M70 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 400 0 1 {name=M71 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 500 0 1 {name=M72 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 600 0 1 {name=M73 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 700 0 1 {name=M74 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 800 0 1 {name=M75 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M69 to M75 as M68} 5360 700 0 0 0.2 0.2 {}
C {lab_wire.sym} 5220 155 0 1 {name=l126 sig_type=std_logic lab=LR1}
C {lab_wire.sym} 5220 255 0 1 {name=l127 sig_type=std_logic lab=LR2}
C {lab_wire.sym} 5220 355 0 1 {name=l128 sig_type=std_logic lab=LR3}
C {lab_wire.sym} 5220 455 0 1 {name=l129 sig_type=std_logic lab=LR4}
C {lab_wire.sym} 5220 555 0 1 {name=l130 sig_type=std_logic lab=LR5}
C {lab_wire.sym} 5220 655 0 1 {name=l131 sig_type=std_logic lab=LR6}
C {lab_wire.sym} 5220 755 0 1 {name=l132 sig_type=std_logic lab=LR7}
C {lab_wire.sym} 5220 855 0 1 {name=l133 sig_type=std_logic lab=LR}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 900 0 0 {name=M76 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica cascode unit} 5360 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 900 0 0 {name=l134 lab=VLCR}
C {lab_pin.sym} 5250 900 0 1 {name=l135 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} 5420 240 2 0 {name=C12 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5520 240 2 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5620 240 2 0 {name=C9 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5720 240 2 0 {name=C10 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {4.1 pF on VLP in four
units of 26 x 26 um} 5440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5840 150 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamps VLP to VIN} 5780 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 5820 150 0 0 {name=l136 lab=PDB}
T {boost of VLP} 5960 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 60 0 0 {name=M78 l=0.5u w=19u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
T {19 limiter units join the replica,\nas many as R5 / R6 less one} 6200 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 160 0 0 {name=M79 l=0.25u w=5.7u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
T {19 cascode units} 6200 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 260 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {boost switch} 6200 230 0 0 0.2 0.2 {}
C {lab_wire.sym} 6120 115 0 0 {name=l137 sig_type=std_logic lab=NUP}
C {lab_wire.sym} 6120 215 0 0 {name=l138 sig_type=std_logic lab=NUCP}
C {lab_pin.sym} 6080 160 0 0 {name=l139 lab=VLCR}
C {lab_pin.sym} 6080 260 0 0 {name=l140 lab=BOOSTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 460 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6440 460 0 1 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass Y to MFB in the boost} 6180 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 6160 400 0 0 {name=l141 lab=Y}
C {lab_pin.sym} 6180 460 0 0 {name=l142 lab=BOOST}
C {lab_pin.sym} 6260 460 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 6380 460 0 0 {name=l144 lab=VIN}
C {lab_pin.sym} 6460 460 0 1 {name=l145 lab=BOOSTB}
C {lab_wire.sym} 6320 520 0 0 {name=l146 sig_type=std_logic lab=YB}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 700 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds MFB off
after the boost} 6300 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 6480 700 0 0 {name=l147 lab=BOOSTD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 600 0 0 {name=M82 l=1u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MFB, 20 MF units on their own R6,
draw the boost units' current,
both cut from VLP by M80 at once} 6700 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 6680 600 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 6680 670 0 1 {name=l149 lab=XB}
C {lab_pin.sym} 6640 540 3 0 {name=l155 lab=NUCP}
C {sg13g2_pr/rppd.sym} 6640 740 0 0 {name=R6 w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=17 m=1}
T {R5 / 19} 6790 735 0 0 0.2 0.2 {}
C {lab_wire.sym} 6640 805 0 0 {name=l150 sig_type=std_logic lab=NRB}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 860 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {grounds R6 in the boost} 6660 920 0 0 0.2 0.2 {}
C {lab_pin.sym} 6600 860 0 0 {name=l151 lab=BOOST}
