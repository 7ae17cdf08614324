controller smoke run: wake-up, tap choice, gated divider, step up, step down, power-down
* Run by tests/controller_smoke.py, which puts a copy of benches/include/controller.spice
* with $ROOT resolved and the kit's .spiceinit into the run folder.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include controller.spice

.param level=0.9
.temp 27

* logic supply stepping 1.0, 1.2, 0.9 V with 1 us edges
vlogic vlogic 0 pwl(0 1.0 12u 1.0 13u 1.2 20u 1.2 21u 0.9)

* clock, 1 ns edges through 1 kohm
vclock clock_source 0 pulse(0 {level} 0 1n 1n 47.08n 96.15n)
rclock clock_source clk 1k

* comparator stream: a gap, a long run for the step up, quarter-duty bursts for the
* step down, a run through the precharge into the CF1-alone stage, bursts again
vcmp cmp_source 0 pwl(
+ 0 0 7550n 0 7551n {level} 8250n {level} 8251n 0 8700n 0 8701n {level}
+ 11500n {level} 11501n 0 11950n 0 11951n {level} 12142n {level} 12143n 0 12719n 0 12720n {level}
+ 12912n {level} 12913n 0 13488n 0 13489n {level} 13681n {level} 13682n 0 14258n 0 14259n {level}
+ 14450n {level} 14451n 0 15027n 0 15028n {level} 15219n {level} 15220n 0 15796n 0 15797n {level}
+ 15988n {level} 15989n 0 16565n 0 16566n {level} 16758n {level} 16759n 0 17334n 0 17335n {level}
+ 17527n {level} 17528n 0 18104n 0 18105n {level} 18296n {level} 18297n 0 18873n 0 18874n {level}
+ 19065n {level} 19066n 0 19642n 0 19643n {level} 19834n {level} 19835n 0 20411n 0 20412n {level}
+ 20604n {level} 20605n 0 21180n 0 21181n {level} 21373n {level} 21374n 0 21950n 0 21951n {level}
+ 22142n {level} 22143n 0 22719n 0 22720n {level} 22911n {level} 22912n 0 23488n 0 23489n {level}
+ 23680n {level} 23681n 0 24257n 0 24258n {level} 24450n {level} 24451n 0 25050n 0 25051n {level}
+ 28050n {level} 28051n 0 28500n 0 28501n {level} 28692n {level} 28693n 0 29269n 0 29270n {level}
+ 29462n {level} 29463n 0 30038n 0 30039n {level} 30231n {level} 30232n 0 30808n 0 30809n {level}
+ 31000n {level} 31001n 0 31577n 0 31578n {level} 31769n {level} 31770n 0 32346n 0 32347n {level}
+ 32538n {level} 32539n 0 33115n 0 33116n {level} 33308n {level} 33309n 0)
rcmp cmp_source cmp 1k

* the 1/3 tap fails and the 1/2 tap passes until 27 us
vchk chk_source 0 pwl(
+ 0 0 6800n 0 6801n {level} 27000n {level} 27001n 0)
rchk chk_source chk 1k

* power-down released at 1 us, asserted at 34.03 us during a burst, released at 34.55 us
vpd pd_source 0 pwl(
+ 0 {level} 1000n {level} 1001n 0 34030n 0 34031n {level} 34550n {level} 34551n 0)
rpd pd_source pd 1k

xdut vlogic 0 clk pd cmp chk phi run check tapsel active disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i controller

* next-stage loads
xload_phi load_phi phi vlogic 0 sg13g2_inv_1
xload_run load_run run vlogic 0 sg13g2_inv_1
xload_check load_check check vlogic 0 sg13g2_inv_1
xload_tapsel load_tapsel tapsel vlogic 0 sg13g2_inv_1
xload_active load_active active vlogic 0 sg13g2_inv_1
xload_disch load_disch disch vlogic 0 sg13g2_inv_1
xload_en1a load_en1a en1a vlogic 0 sg13g2_inv_1
xload_en1b load_en1b en1b vlogic 0 sg13g2_inv_1
xload_en1c load_en1c en1c vlogic 0 sg13g2_inv_1
xload_en1d load_en1d en1d vlogic 0 sg13g2_inv_1
xload_en1e load_en1e en1e vlogic 0 sg13g2_inv_1
xload_en1f load_en1f en1f vlogic 0 sg13g2_inv_1
xload_en1g load_en1g en1g vlogic 0 sg13g2_inv_1
xload_en1h load_en1h en1h vlogic 0 sg13g2_inv_1
xload_en1i load_en1i en1i vlogic 0 sg13g2_inv_1
xload_en2a load_en2a en2a vlogic 0 sg13g2_inv_1
xload_en2b load_en2b en2b vlogic 0 sg13g2_inv_1
xload_en2c load_en2c en2c vlogic 0 sg13g2_inv_1
xload_en2d load_en2d en2d vlogic 0 sg13g2_inv_1
xload_en2e load_en2e en2e vlogic 0 sg13g2_inv_1
xload_en2f load_en2f en2f vlogic 0 sg13g2_inv_1
xload_en2g load_en2g en2g vlogic 0 sg13g2_inv_1
xload_en2h load_en2h en2h vlogic 0 sg13g2_inv_1
xload_en2i load_en2i en2i vlogic 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vlogic) v(clk) v(pd) v(cmp) v(chk) v(phi) v(run) v(check) v(tapsel) v(active) v(disch)
+ v(en1a) v(en1b) v(en1c) v(en1d) v(en1e) v(en1f) v(en1g) v(en1h) v(en1i)
+ v(en2a) v(en2b) v(en2c) v(en2d) v(en2e) v(en2f) v(en2g) v(en2h) v(en2i)
tran 2n 35.2u
rusage totcputime
wrdata controller_smoke.txt v(vlogic) v(clk) v(pd) v(cmp) v(chk) v(phi) v(run) v(check) v(tapsel)
+ v(active) v(disch) v(en1a) v(en1b) v(en1c) v(en1d) v(en1e) v(en1f) v(en1g) v(en1h) v(en1i)
+ v(en2a) v(en2b) v(en2c) v(en2d) v(en2e) v(en2f) v(en2g) v(en2h) v(en2i)
.endc
.end
