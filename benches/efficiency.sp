efficiency at Vin 1.0 V, Vout 400 mV and 6 uA after the return to 1/2
.include $ROOT/spice/sc_converter.spice
.include $ROOT/benches/include/controller.spice
.include $ROOT/benches/include/load.spice
.include $ROOT/benches/include/sources.spice

* supplies, the logic supply is not counted
* VIN, VLOGIC and PD start at 0 V and rise in 0.1 us, so the operating point at t = 0
* has the converter unpowered and is found directly; it then powers up with PD high
vin vin 0 pwl(0 0 0.1u {vdd})
vlogic vlogic 0 pwl(0 0 0.1u {vdd})

* power-down released at 1 us
vpd pdsource 0 pwl(0 0 0.1u {vdd} 1u {vdd} 1.01u 0)
rpd pdsource pd 1k
xsources clk vref clock_reference level=0.4

* 6 uA from the start
vfeed feedsupply 0 {1.2 + 0}
iload feedsupply feed 6u
xload meter 0 feed load_sink
vmeter vout meter 0

xdut vin 0 vout vref pd clk vlogic sc_converter

.control
set wr_singlescale
set wr_vecnames
* the flying capacitors' plates, so that the window ends store equal energy
save v(vin) i(vin) v(vout) i(vmeter) v(xdut.en1d) v(xdut.en2g)
+ v(xdut.xcore.t1) v(xdut.xcore.b1) v(xdut.xcore.t2) v(xdut.xcore.b2)
* steps of at most 10 ns; with 2 ns and reltol 1e-4 the typical load step band moved by under 0.4 mV
tran 10n 70u
let en1d = v(xdut.en1d)
let en2g = v(xdut.en2g)
wrdata efficiency.txt v(vin) i(vin) v(vout) i(vmeter) en1d en2g
+ v(xdut.xcore.t1) v(xdut.xcore.b1) v(xdut.xcore.t2) v(xdut.xcore.b2)
.endc
.end
