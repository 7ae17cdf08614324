stage parked between bursts at no load for 100 ms
.include $ROOT/spice/sc_converter.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply and the controller's levels, held from the start
vin vin 0 {vdd}
vlogic vlogic 0 {vdd}
vhigh high 0 {vdd}

* bias and main comparator, with the top level's route loads
xbias vin 0 0 vlp vlc bias
xroute_vlp vlp 0 cparasitic C=50f
xroute_vlc vlc 0 cparasitic C=30f
vlevel level 0 {0.4 + 0}
rlevel level vref 10k
xcmp vin 0 vlp active vref vout cmp comparator
xload_cmp load_cmp cmp vlogic 0 sg13g2_inv_1

* Park the stage as the controller leaves it in regulation at 1/2, with PHI and RUN
* high and PD and DISCH low, and keep it parked for the whole run, so that only
* leakage moves VOUT. The loop gate is held low and the comparator is disabled
* and stays a load on VOUT: its flip at the lower trip point, or a P1 after a long
* idle, taken with steps of microseconds, stops ngspice with "Timestep too small".
ractive active 0 1k
rphi high phi 1k
rrun high run 1k
rgate gate 0 1k
rpd pd 0 1k
rdisch disch 0 1k
r1a high en1a 1k
r1b high en1b 1k
r1c en1c 0 1k
r1d high en1d 1k
r1e high en1e 1k
r1f en1f 0 1k
r1g en1g 0 1k
r1h en1h 0 1k
r1i en1i 0 1k
r2a en2a 0 1k
r2b en2b 0 1k
r2c en2c 0 1k
r2d en2d 0 1k
r2e en2e 0 1k
r2f high en2f 1k
r2g high en2g 1k
r2h high en2h 1k
r2i high en2i 1k

xnonoverlap vin 0 phi run gate p1 p1b p2 p2b nonoverlap
xcore vin 0 vout vlp vlc p1 p1b p2 p2b pd disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i power_core

* the top level's output capacitor, and no load
xcout vout 0 output_capacitor

* Start as a 1/2 P2 leaves the stage: VOUT at 410 mV, top plates at VOUT,
* bottom plates at ground
.ic v(vout)=0.41 v(xcore.t1)=0.41 v(xcore.t2)=0.41 v(xcore.b1)=0 v(xcore.b2)=0

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(cmp) v(xcore.t1) v(xcore.b1)
tran 10u 100m
meas tran vout_max max v(vout)
meas tran vout_end find v(vout) at=100m
wrdata idle_drift.txt v(vout) v(cmp) v(xcore.t1) v(xcore.b1)
.endc
.end
