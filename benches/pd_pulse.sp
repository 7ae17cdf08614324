short power-down pulse at 2/3, then no load, then 9 uA again
.include $ROOT/spice/sc_converter.spice
.include $ROOT/benches/include/controller.spice
.include $ROOT/benches/include/load.spice
.include $ROOT/benches/include/sources.spice

* supplies
* VIN, VLOGIC and PD start at 0 V and rise in 0.1 us, so the operating point at t = 0
* has the converter unpowered and is found directly; it then powers up with PD high
vin vin 0 pwl(0 0 0.1u {vdd})
vlogic vlogic 0 pwl(0 0 0.1u {vdd})

* power-down released at 1 us, pulsed for 1 us at 27 us
vpd pdsource 0 pwl(0 0 0.1u {vdd} 1u {vdd} 1.01u 0 27u 0 27.01u {vdd} 28u {vdd} 28.01u 0)
rpd pdsource pd 1k
xsources clk vref clock_reference level=0.4

* 9 uA holds 2/3, none during and after the pulse, 9 uA again 40 us later
vfeed feedsupply 0 {1.2 + 0}
iload feedsupply feed pwl(0 9u 25u 9u 25.05u 0 68u 0 68.05u 9u)
xload meter 0 feed load_sink
vmeter vout meter 0

xdut vin 0 vout vref pd clk vlogic sc_converter

.control
set wr_singlescale
set wr_vecnames
save v(vout)
* steps of at most 10 ns; with 2 ns and reltol 1e-4 the typical load step band moved by under 0.4 mV
tran 10n 84u
wrdata pd_pulse.txt v(vout)
.endc
.end
