* bias start-up from power-down release and from a supply ramp

* supply the released bias through an ammeter, ramp the second one
vsup vin 0 {vdd}
vbiasi vin vinb 0
vramp vr 0 pwl(0 0 1u 0 3u {vdd})

* release PD at 2 us with a 10 ns edge through 1 kohm, hold the ramped one on
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdsrc pd 1k
rpdr pdr 0 1k

xbias vinb 0 pd vlp vlc bias
xramp vr 0 pdr vlpr vlcr bias

* load VLP with both comparator tails, copies of the comparator's M4, and probe one of them
vtail vin tails 0
xtail1 taild vlp tails vin sg13_lv_pmos w=3u l=0.5u ng=3
xtail2 taild vlp vin vin sg13_lv_pmos w=3u l=0.5u ng=3
vtaild taild 0 {0.6*vdd}
vtailr vr tailsr 0
xtailr1 taildr vlpr tailsr vr sg13_lv_pmos w=3u l=0.5u ng=3
xtailr2 taildr vlpr vr vr sg13_lv_pmos w=3u l=0.5u ng=3
etaild taildr 0 vr 0 0.6

* load VLP and VLC with both power-stage limiters and their cascodes, and measure ILIM
vlims vin lims 0
vlim limd 0 {0.6*vdd}
xlima la vlp lims vin sg13_lv_pmos w=150u l=0.5u ng=150
xcasa limd vlc la vin sg13_lv_pmos w=45u l=0.25u ng=150
xlimb lb vlp lims vin sg13_lv_pmos w=150u l=0.5u ng=150
xcasb limd vlc lb vin sg13_lv_pmos w=45u l=0.25u ng=150
elimd limdr 0 vr 0 0.6
xlimra lra vlpr vr vr sg13_lv_pmos w=150u l=0.5u ng=150
xcasra limdr vlcr lra vr sg13_lv_pmos w=45u l=0.25u ng=150
xlimrb lrb vlpr vr vr sg13_lv_pmos w=150u l=0.5u ng=150
xcasrb limdr vlcr lrb vr sg13_lv_pmos w=45u l=0.25u ng=150

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(pd) v(vlp) v(vlc) v(vr) v(vlpr) v(vlcr) i(vbiasi) i(vtail) i(vtailr) i(vlims)
tran 2n 20u
wrdata bias.txt v(vin) v(pd) v(vlp) v(vlc) v(vr) v(vlpr) v(vlcr) i(vbiasi) i(vtail) i(vtailr) i(vlims)
.endc
.end
