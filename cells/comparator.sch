v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -560 -640 1660 -640 {}
N -560 0 1660 0 {}
N -380 -590 -380 -620 {}
N -380 -490 -380 -460 {}
N -380 -620 -380 -640 {}
N -380 -560 -380 -520 {}
N -420 -590 -420 -490 {}
N -560 -510 -420 -510 {}
N 320 -540 320 -570 {}
N 320 -450 380 -450 {}
N 320 -570 320 -640 {}
N 320 -510 320 -480 {}
N -380 -540 280 -540 {}
N -560 -450 280 -450 {}
N 320 -420 320 -390 {}
N 20 -390 620 -390 {}
N 20 -330 20 -360 {}
N 620 -330 620 -360 {}
N 20 -360 20 -390 {}
N 620 -360 620 -390 {}
N -560 -330 -20 -330 {}
N 760 -330 660 -330 {}
N 20 -200 80 -200 {}
N 620 -200 560 -200 {}
N 260 -200 200 -200 {}
N 380 -200 440 -200 {}
N 20 -300 20 -230 {}
N 620 -300 620 -230 {}
N -20 -200 -20 -250 {}
N -20 -250 20 -250 {}
N 660 -200 660 -250 {}
N 660 -250 620 -250 {}
N 260 -230 260 -270 {}
N 260 -270 20 -270 {}
N 380 -230 380 -270 {}
N 380 -270 620 -270 {}
N 300 -200 300 -240 {}
N 300 -240 380 -240 {}
N 340 -200 340 -250 {}
N 340 -250 260 -250 {}
N 20 -170 20 -140 {}
N 20 -80 20 0 {}
N 620 -170 620 -140 {}
N 620 -80 620 0 {}
N 260 -170 260 -140 {}
N 260 -80 260 0 {}
N 380 -170 380 -140 {}
N 380 -80 380 0 {}
N -100 -140 -100 -270 {}
N -100 -270 20 -270 {}
N -100 -80 -100 0 {}
N 960 -560 960 -590 {}
N 1200 -560 1200 -590 {}
N 960 -590 960 -640 {}
N 1200 -590 1200 -640 {}
N 1000 -560 1160 -560 {}
N 1080 -560 1080 -510 {}
N 1080 -510 1200 -510 {}
N 960 -200 1020 -200 {}
N 1200 -200 1260 -200 {}
N 960 -530 960 -230 {}
N 1200 -530 1200 -230 {}
N 960 -170 960 -140 {}
N 960 -80 960 0 {}
N 1200 -170 1200 -140 {}
N 1200 -80 1200 0 {}
N 20 -290 880 -290 {}
N 880 -290 880 -200 {}
N 880 -200 920 -200 {}
N 620 -240 1120 -240 {}
N 1120 -240 1120 -200 {}
N 1120 -200 1160 -200 {}
N 720 -140 720 -240 {}
N 720 -80 720 0 {}
N 1520 -450 1520 -480 {}
N 1520 -330 1520 -300 {}
N 1520 -480 1520 -640 {}
N 1520 -300 1520 0 {}
N 1480 -450 1480 -330 {}
N 960 -400 1480 -400 {}
N 1520 -420 1520 -360 {}
N 1520 -400 1580 -400 {}
N 1620 -480 1620 -640 {}
N 1620 -450 1620 -480 {}
N 1620 -420 1620 -360 {}
N 1620 -330 1620 -300 {}
N 1620 -300 1620 0 {}
N 1580 -450 1580 -330 {}
N 1620 -400 1760 -400 {}
N 1060 -330 960 -330 {}
N 1060 -300 1060 -270 {}
N 1060 -270 1060 0 {}
N 1020 -300 1020 -600 {}
N 1020 -600 200 -600 {}
N 200 -600 200 -540 {}
C {iopin.sym} -560 -640 0 1 {name=p1 lab=VIN}
C {iopin.sym} -560 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -560 -450 0 0 {name=p3 lab=VBP}
C {ipin.sym} -560 -510 0 0 {name=p4 lab=EN}
C {ipin.sym} -560 -330 0 0 {name=p5 lab=INP}
C {ipin.sym} 760 -330 0 1 {name=p6 lab=INN}
C {opin.sym} 1760 -400 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -590 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum size leaks least} -520 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -490 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -460 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail switch, 0.1 mV drop} 410 -562 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M4 l=0.5u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 limiter units on VLP, 0.3 uA flat over corners} 410 -472 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -450 0 1 {name=l2 lab=VIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=M5 l=1u w=9.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {own well, weak inversion, 1.225 x M6 so both trips
sit 6 mV below INP (n UT ln 1.225)} -260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -330 0 1 {name=M6 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same finger count as M5} 660 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M7 l=1.68u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load, 1 um2 for offset} -200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 1 {name=M8 l=1.68u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load, 1 um2 for offset} 650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 1 {name=M9 l=1u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorter than the diode, so that the hysteresis
holds 13 to 17 mV over corners} 120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=M10 l=1u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 560 -200 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 200 -200 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 440 -200 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -110 0 0 {name=R1 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=11 m=1}
T {186 kohm, degeneration
sets the current ratios} -260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -110 0 0 {name=R2 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=11 m=1}
C {sg13g2_pr/rppd.sym} 260 -110 0 0 {name=R3 w=0.5u l=32u model=rppd body=VSS spiceprefix=X b=7 m=1}
T {134 kohm, R / 1.4} 150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 -110 0 0 {name=R4 w=0.5u l=32u model=rppd body=VSS spiceprefix=X b=7 m=1}
C {sg13g2_pr/cap_cpara.sym} -100 -110 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
T {decision node wiring} -230 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -560 0 1 {name=M13 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small PMOS mirror, diode on the B side: current only while OUT is high} 640 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -560 0 0 {name=M14 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -200 0 0 {name=M11 l=1.4u w=0.175u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.35 x the diode W/L on A} 990 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -200 0 0 {name=M12 l=1.4u w=0.175u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.35 x the diode W/L on B} 1230 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1260 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 960 -110 0 0 {name=R5 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=33 m=1}
T {536 kohm, R / 0.35} 990 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -110 0 0 {name=R6 w=0.5u l=30u model=rppd body=VSS spiceprefix=X b=33 m=1}
C {sg13g2_pr/cap_cpara.sym} 720 -110 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first inverter} 1430 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -330 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds Y low while disabled, so OUT is low} 1070 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -450 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter: Y is high while B is above A} 1560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -330 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
