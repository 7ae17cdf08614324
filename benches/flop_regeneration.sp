Regeneration of the kit's sg13g2_dfrbpq_1 at the slow corner (ss, 0.9 V, 0 C)
* Run by make regeneration, outside sign-off. The data edge is bisected onto the
* clock edge, then moved off it by 10 ps down to 10 as, and each clock-to-Q delay is printed.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param supply=0.9 tdata=3n
.temp 0
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {supply}
vreset reset_b 0 {supply}

* a first edge loads 0, the second at 3 ns (50% at 3.05 ns) meets the rising data
vclk clk 0 pwl(0 0 0.5n 0 0.6n {supply} 1.5n {supply} 1.6n 0 3n 0 3.1n {supply})
vdata d 0 pwl(0 0 {tdata} 0 {tdata + 0.1n} {supply})
xflop q clk d reset_b vdd 0 sg13g2_dfrbpq_1
xload qb q vdd 0 sg13g2_inv_1

.control
set num_threads=1
set numdgt=15

* bisect the data edge between captured (early) and missed (late)
let early = 2.5e-9
let late = 3.5e-9
let i = 0
while i < 44
  let middle = (early + late) / 2
  alterparam tdata = $&middle
  reset
  tran 2p 8n
  if v(q)[length(v(q)) - 1] > 0.45
    let early = middle
  else
    let late = middle
  end
  destroy all
  let i = i + 1
end
print early late

* clock-to-Q delay at each offset before the balance point
let k = 0
while k < 7
  let offset = 1e-11 * 10^(-k)
  let when = early - offset
  alterparam tdata = $&when
  reset
  tran 2p 12n
  meas tran resolved when v(q)=0.45 rise=1
  let delay = resolved - 3.05e-9
  print offset delay
  destroy all
  let k = k + 1
end
.endc
.end
