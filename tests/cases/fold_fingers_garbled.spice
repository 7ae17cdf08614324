* a finger whose width is unreadable
.subckt pair VIN G A
X0 A G VIN VIN sg13_lv_pmos ad=0.2p pd=1.4u as=0.1p ps=0.7u w=wide l=0.5u pre_layout=0
.ends pair
