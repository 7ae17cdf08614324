* two cells' worth of extracted fingers
.subckt pair VIN VSS A B G OUT
X0 A G VIN VIN sg13_lv_pmos ad=0.2p pd=1.4u as=0.1p ps=0.7u w=1u l=0.5u pre_layout=0
X1 VIN G A VIN sg13_lv_pmos ad=0.3p pd=2.1u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X2 B G VIN VIN sg13_lv_pmos ad=0.2p pd=1.4u as=0.1p ps=0.7u w=1u l=0.5u pre_layout=0
X3 OUT A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u
+ w=0.5u l=0.13u pre_layout=0
X4 OUT B VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
C0 A VSS 1.5f
.ends pair
