Vref 350 mV at 3 uA, Vin falling from 1.2 to 0.9 V in 1 us after two steps down to 1/3
.include $ROOT/spice/sc_converter.spice
.include $ROOT/benches/include/controller.spice
.include $ROOT/benches/include/load.spice
.include $ROOT/benches/include/sources.spice

* supplies
* VIN, VLOGIC and PD start at 0 V and rise in 0.1 us, so the operating point at t = 0
* has the converter unpowered and is found directly; it then powers up with PD high
vin vin 0 pwl(0 0 0.1u {1.2 + 0} 82u {1.2 + 0} 83u {0.9 + 0})
vlogic vlogic 0 pwl(0 0 0.1u {1.2 + 0} 82u {1.2 + 0} 83u {0.9 + 0})

* power-down released at 1 us, at the input level
vpd pdsource 0 pwl(0 0 0.1u {1.2 + 0} 1u {1.2 + 0} 1.01u 0)
rpd pdsource pd 1k
xsources clk vref clock_reference level=0.35

* 3 uA throughout, the light load of the 1/3 case
vfeed feedsupply 0 {1.2 + 0}
iload feedsupply feed 3u
xload meter 0 feed load_sink
vmeter vout meter 0

xdut vin 0 vout vref pd clk vlogic sc_converter

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.en1c) v(xdut.en2h)
tran 10n 96u
let en1c = v(xdut.en1c)
let en2h = v(xdut.en2h)
wrdata drop_low.txt v(vout) en1c en2h
.endc
.end
