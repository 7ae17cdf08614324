Vref 350 mV at Vin 1.2 V, two steps down to 1/3 at 3 uA, then 9 uA
.include $ROOT/spice/sc_converter.spice
.include $ROOT/benches/include/controller.spice
.include $ROOT/benches/include/load.spice
.include $ROOT/benches/include/sources.spice

* supplies
* VIN, VLOGIC and PD start at 0 V and rise in 0.1 us, so the operating point at t = 0
* has the converter unpowered and is found directly; it then powers up with PD high
vin vin 0 pwl(0 0 0.1u {vdd})
vlogic vlogic 0 pwl(0 0 0.1u {vdd})

* power-down released at 1 us
vpd pdsource 0 pwl(0 0 0.1u {vdd} 1u {vdd} 1.01u 0)
rpd pdsource pd 1k
xsources clk vref clock_reference level=0.35

* A light load lets the loop-gated precharge run, so the stage can reach 1/3;
* the second step down came at 66.5, 68.7 and 69.0 us in three runs and before 67.5 us in a fourth,
* so 9 uA waits until 80 us
vfeed feedsupply 0 {1.2 + 0}
iload feedsupply feed pwl(0 3u 80u 3u 80.05u 9u)
xload meter 0 feed load_sink
vmeter vout meter 0

xdut vin 0 vout vref pd clk vlogic sc_converter

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.en1c) v(xdut.en2h)
* steps of at most 10 ns; with 2 ns and reltol 1e-4 the typical load step band moved by under 0.4 mV
tran 10n 96u
let en1c = v(xdut.en1c)
let en2h = v(xdut.en2h)
wrdata third.txt v(vout) en1c en2h
.endc
.end
