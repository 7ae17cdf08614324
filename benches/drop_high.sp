Vref 500 mV at 6 uA, Vin falling from 1.2 to 0.9 V in 1 us after the return to 1/2
.include $ROOT/spice/sc_converter.spice
.include $ROOT/benches/include/controller.spice
.include $ROOT/benches/include/load.spice
.include $ROOT/benches/include/sources.spice

* supplies
* VIN, VLOGIC and PD start at 0 V and rise in 0.1 us, so the operating point at t = 0
* has the converter unpowered and is found directly; it then powers up with PD high
vin vin 0 pwl(0 0 0.1u {1.2 + 0} 50u {1.2 + 0} 51u {0.9 + 0})
vlogic vlogic 0 pwl(0 0 0.1u {1.2 + 0} 50u {1.2 + 0} 51u {0.9 + 0})

* power-down released at 1 us, at the input level
vpd pdsource 0 pwl(0 0 0.1u {1.2 + 0} 1u {1.2 + 0} 1.01u 0)
rpd pdsource pd 1k
xsources clk vref clock_reference level=0.5

* 6 uA from the start, so the stage is back at 1/2 before the drop
vfeed feedsupply 0 {1.2 + 0}
iload feedsupply feed 6u
xload meter 0 feed load_sink
vmeter vout meter 0

xdut vin 0 vout vref pd clk vlogic sc_converter

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.en1d) v(xdut.en2g)
tran 10n 62u
let en1d = v(xdut.en1d)
let en2g = v(xdut.en2g)
wrdata drop_high.txt v(vout) en1d en2g
.endc
.end
