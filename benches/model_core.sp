model block run: power stage switches, limiters, phases, ladder, load sink and MIM

* The windows, the forced plate voltages and every stimulus come from
* model_core_stimulus.spice, which measure/model_core.py writes into the run folder.
.include model_core_stimulus.spice

* supplies, one for each block so that each current is read alone
vinb vinb 0 pwl(0 0 0.05u {vdd})
vinc vinc 0 pwl(0 0 0.05u {vdd})
vinn vinn 0 pwl(0 0 0.05u {vdd})
vinl vinl 0 pwl(0 0 0.05u {vdd})
vint vint 0 pwl(0 0 0.05u {vdd})

* power-down released at 0.1 us
vpd pdsource 0 pwl(0 0 0.05u {vdd} 0.1u {vdd} 0.11u 0)
rpd pdsource pd 1k
rdisch disch 0 1k

* bias, with the comparator tails on VLP: the main one as a copy of the comparator's M4,
* the check comparator's own below
xbias vinb 0 pd vlp vlc bias
xtail1 0 vlp vint vint sg13_lv_pmos w=3u l=0.5u ng=3

* phases, the loop gate through CMP
rrun vinn run 10k
rphi phisource phi 1k
rcmp cmpsource cmp 1k
xnonoverlap vinn 0 phi run cmp p1 p1b p2 p2b nonoverlap

* enables through the source impedance of an output cell
ren1a en1asource en1a 1k
ren1b en1bsource en1b 1k
ren1c en1csource en1c 1k
ren1d en1dsource en1d 1k
ren1e en1esource en1e 1k
ren1f en1fsource en1f 1k
ren1g en1gsource en1g 1k
ren1h en1hsource en1h 1k
ren1i en1isource en1i 1k
ren2a en2asource en2a 1k
ren2b en2bsource en2b 1k
ren2c en2csource en2c 1k
ren2d en2dsource en2d 1k
ren2e en2esource en2e 1k
ren2f en2fsource en2f 1k
ren2g en2gsource en2g 1k
ren2h en2hsource en2h 1k
ren2i en2isource en2i 1k

* power stage, VOUT and the four plates held by the stimulus sources
xcore vinc 0 vout vlp vlc p1 p1b p2 p2b pd disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i power_core

* ladder with the check comparator as its load, 1/3 tap first
vladder ladderen 0 pwl(0 0 0.05u {vdd})
vselect selectsource 0 pwl(0 0 3u 0 3.001u {vdd})
rselect selectsource select 1k
xladder vinl 0 ladderen select tap ladder
vcheckref checkref 0 {0.4 + 0}
xcheck vint 0 vlp ladderen tap checkref chk comparator

* load sink fed with 6 uA, its output held at the stimulus levels
.include $ROOT/benches/include/load.spice
vfeed feedsupply 0 {1.2 + 0}
ifeed feedsupply feed 6u
xload sink 0 feed load_sink

* one MIM unit of the output capacitor and one of a flying capacitor
xcapo capo 0 cap_cmim w=74.5u l=74.5u
xcapf capf 0 cap_cmim w=28.8u l=28.8u

.control
set wr_singlescale
set wr_vecnames
save v(p1) v(p2) v(cmp) v(tap) i(vt1) i(vb1) i(vt2) i(vb2) i(vinc) i(vinn) i(vinb) i(vinl)
+ i(vsink) i(vcapo) i(vcapf)
tran 5n 16.5u
wrdata model_core.txt v(p1) v(p2) v(cmp) v(tap) i(vt1) i(vb1) i(vt2) i(vb2) i(vinc) i(vinn) i(vinb) i(vinl)
+ i(vsink) i(vcapo) i(vcapf)
.endc
.end
