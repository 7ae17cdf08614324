power core ION at 1/2 and the corner's Vin, with the bias cell making VLP
.include $ROOT/benches/include/core_stage.spice

* The first window of benches/core.sp alone: 1/2 at the corner's Vin, 1.5 to 3.2 us
* after the enables' first settling; the run ends before the first change of ratio.
vmark mark 0 pwl(0 0 6.8u 0 6.801u 1 8.5u 1)

.control
set wr_singlescale
set wr_vecnames
save v(mark) v(p1) i(vout)
* steps of at most 2 ns, as in benches/core.sp
tran 2n 8.5u
wrdata core.txt v(mark) v(p1) i(vout)
.endc
.end
