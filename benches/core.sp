power core ION at each ratio, with the bias cell making VLP
.include $ROOT/benches/include/core_stage.spice

* Measurement windows, each 1.5 to 4 us after the last change of ratio or Vin:
* 1 half, 2 two thirds, 3 third at the corner's Vin, 4 half at 1.0 V,
* 5 half and 6 two thirds at 1.2 V.
vmark mark 0 pwl(0 0 6.8u 0 6.801u 1 8.5u 1 8.501u 0 12u 0 12.001u 2 13.7u 2 13.701u 0
+ 15.7u 0 15.701u 3 17.4u 3 17.401u 0 22u 0 22.001u 4 23.7u 4 23.701u 0
+ 29u 0 29.001u 5 30.7u 5 30.701u 0 34u 0 34.001u 6 35.7u 6)

.control
set wr_singlescale
set wr_vecnames
save v(mark) v(p1) i(vout) v(vlp) v(vlc) v(vin)
* steps of at most 2 ns; with 0.5 ns every typical ION moved by under 0.1%
tran 2n 35.7u
wrdata core.txt v(mark) v(p1) i(vout) v(vlp) v(vlc) v(vin)
.endc
.end
