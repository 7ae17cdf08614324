* two tail copies, the second with the former tail of eight 4 um bias units
xtail1 0 vlp vin vin sg13_lv_pmos w=3u l=0.5u ng=3
xtail2 0 vlp vin vin sg13_lv_pmos w=32u l=1u ng=8
