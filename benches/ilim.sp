* limiter current of one power-stage limiter fed by the bias cell

* raise the supply from 0 V, release PD at 0.1 us
vsup vin 0 pwl(0 0 0.05u {vdd})
vpd pdsrc 0 pwl(0 0 0.05u {vdd} 0.1u {vdd} 0.11u 0)
rpd pdsrc pd 1k
xbias vin 0 pd vlp vlc bias

* load VLP with both comparator tails, copies of the comparator's M4
xtail1 0 vlp vin vin sg13_lv_pmos w=3u l=0.5u ng=3
xtail2 0 vlp vin vin sg13_lv_pmos w=3u l=0.5u ng=3

* hold the drain of one limiter stack of the core at 0.6 V
vlims vin lims 0
xlim la vlp lims vin sg13_lv_pmos w=150u l=0.5u ng=150
xcas limd vlc la vin sg13_lv_pmos w=45u l=0.25u ng=150
vlimd limd 0 {0.6 + 0}

.control
set wr_singlescale
set wr_vecnames
save i(vlims)
tran 2n 12u
wrdata ilim.txt i(vlims)
.endc
.end
