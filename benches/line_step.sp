line step 1.2, 0.9, 1.2 V with 1 us edges at 6 uA
.include $ROOT/spice/sc_converter.spice
.include $ROOT/benches/include/controller.spice
.include $ROOT/benches/include/load.spice
.include $ROOT/benches/include/sources.spice

* the input and the logic supply follow the same steps at every corner
* VIN, VLOGIC and PD start at 0 V and rise in 0.1 us, so the operating point at t = 0
* has the converter unpowered and is found directly; it then powers up with PD high
vin vin 0 pwl(0 0 0.1u {1.2 + 0} 30u {1.2 + 0} 31u {0.9 + 0} 46u {0.9 + 0} 47u {1.2 + 0})
vlogic vlogic 0 pwl(0 0 0.1u {1.2 + 0} 30u {1.2 + 0} 31u {0.9 + 0} 46u {0.9 + 0} 47u {1.2 + 0})

* power-down released at 1 us, at the input level
vpd pdsource 0 pwl(0 0 0.1u {1.2 + 0} 1u {1.2 + 0} 1.01u 0)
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
save v(vout)
* steps of at most 10 ns; with 2 ns and reltol 1e-4 the typical load step band moved by under 0.4 mV
tran 10n 62u
wrdata line_step.txt v(vout)
.endc
.end
