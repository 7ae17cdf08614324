* comparator trip points, hysteresis, offset and delay at Vref 350, 400 and 500 mV

* power the bias and the comparators, release PD at 0.1 us; the supplies, PD and EN start
* at 0 V and rise in 0.05 us, so the operating point at t = 0 is found directly
vsup vin 0 pwl(0 0 0.05u {vdd})
vlogic vlogic 0 pwl(0 0 0.05u {vdd})
vpd pdsrc 0 pwl(0 0 0.05u {vdd} 0.1u {vdd} 0.11u 0)
rpd pdsrc pd 1k
xbias vin 0 pd vlp vlc bias
ven ensrc 0 pwl(0 0 0.05u {vdd})
ren ensrc en 1k

* give each reference level its own comparator, INN from a source through 10 kohm
vref350 ref350 0 {0.35 + 0}
rref350 ref350 inp350 10k
vinn350 innsrc350 0 pwl(0 0.38 1 0.38)
rinn350 innsrc350 inn350 10k
xcmp350 vin 0 vlp en inp350 inn350 out350 comparator
xinv350 outb350 out350 vlogic 0 sg13g2_inv_1
xwire350 out350 0 cparasitic C=3f

* measure the supply current of the 400 mV comparator
vref400 ref400 0 {0.4 + 0}
rref400 ref400 inp400 10k
vinn400 innsrc400 0 pwl(0 0.43 1 0.43)
rinn400 innsrc400 inn400 10k
vsup400 vin vin400 0
xcmp400 vin400 0 vlp en inp400 inn400 out400 comparator
xinv400 outb400 out400 vlogic 0 sg13g2_inv_1
xwire400 out400 0 cparasitic C=3f

vref500 ref500 0 {0.5 + 0}
rref500 ref500 inp500 10k
vinn500 innsrc500 0 pwl(0 0.53 1 0.53)
rinn500 innsrc500 inn500 10k
xcmp500 vin 0 vlp en inp500 inn500 out500 comparator
xinv500 outb500 out500 vlogic 0 sg13g2_inv_1
xwire500 out500 0 cparasitic C=3f

* mark the stimulus phases for the post script: 1 and 2 trip ramps, 3 and 4 delay steps
vphase phase 0 pwl(0 0 1 0)

.control
set wr_singlescale
set wr_vecnames

* time the bias start, two 48 mV ramps at 4 mV/us, then steps with 5 ns edges
let tstart = 4u
let tramp = 12u
let tdown = tstart + tramp
let tup = tdown + tramp
let tpause = tup + 0.2u
let tmove = tpause + 0.1u
let tstep1 = tpause + 1u
let tstep2 = tstep1 + 1u
let tend = tstep2 + 1u
let edge = 5n
let tstep1s = tstep1 + edge
let tstep2s = tstep2 + edge

* raise the phase marker only, with 1 ns edges that end as each stimulus segment starts,
* so that no edge passes through another phase and no phase ends inside a step of INN
let tstart0 = tstart - 1n
let tdown0 = tdown - 1n
let tstep10 = tstep1 - 1n
let tstep20 = tstep2 - 1n
alter vphase pwl = [ 0 0 $&tstart0 0 $&tstart 1 $&tdown0 1 $&tdown 2 $&tstep10 2 $&tstep1 3 $&tstep20 3 $&tstep2 4 $&tend 4 ]

* ramp each INN 24 mV either side of the designed trip centre, 6 mV below INP;
* the trip points of the 40 typical samples lie within 16 mV of it
* hold the steps at a placeholder until the trip points are known
let shift = -0.006
foreach level 350 400 500
  let centre = $level / 1000 + shift
  let top = centre + 0.024
  let bottom = centre - 0.024
  alter vinn$level pwl = [ 0 $&top $&tstart $&top $&tdown $&bottom $&tup $&top $&tend $&top ]
end

* run the ramps and take the trip points
save v(vin) v(phase) i(vsup400) v(inp350) v(inn350) v(out350) v(inp400) v(inn400) v(out400) v(inp500) v(inn500) v(out500)
stop when time > $&tpause
tran 5n $&tend
let vhalf = v(vin)[length(v(vin)) - 1] / 2
foreach level 350 400 500
  meas tran low$level find v(inn$level) when v(out$level)=$&vhalf rise=1 from=$&tstart to=$&tup
  meas tran high$level find v(inn$level) when v(out$level)=$&vhalf fall=1 from=$&tdown to=$&tup
end

* step 20 mV beyond each trip point and finish the run
foreach level 350 400 500
  let centre = $level / 1000 + shift
  let top = centre + 0.024
  let bottom = centre - 0.024
  let above = high$level + 0.02
  let below = low$level - 0.02
  alter vinn$level pwl = [ 0 $&top $&tstart $&top $&tdown $&bottom $&tup $&top $&tpause $&top $&tmove $&above $&tstep1 $&above $&tstep1s $&below $&tstep2 $&below $&tstep2s $&above $&tend $&above ]
end
delete all
resume

wrdata comparator.txt v(vin) v(phase) i(vsup400) v(inp350) v(inn350) v(out350) v(inp400) v(inn400) v(out400) v(inp500) v(inn500) v(out500)
.endc
.end
