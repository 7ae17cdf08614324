* Power core on its block bench: bias, phases, enables and Vout held at 400 mV.
* benches/core.sp and benches/core_half.sp add their windows and run length.

* output cell of the controller: a transistor copy of two of the kit's inv_1
.subckt output_cell OUT IN VLOGIC VSS
xn1 mid IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xp1 mid IN VLOGIC VLOGIC sg13_lv_pmos w=1.12u l=0.13u ng=1
xn2 OUT mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xp2 OUT mid VLOGIC VLOGIC sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends output_cell

* supply and logic supply: corner Vin, then 1.0 V, then 1.2 V, with 1 us ramps
vin vin 0 pwl(0 {vdd} 17.7u {vdd} 18.7u {1.0 + 0} 23.8u {1.0 + 0} 24.8u {1.2 + 0})
vlogic vlogic 0 pwl(0 {vdd} 17.7u {vdd} 18.7u {1.0 + 0} 23.8u {1.0 + 0} 24.8u {1.2 + 0})

* Vout held at 400 mV, its current is the ION
vout vout 0 {0.4 + 0}

* power-down released at 0.1 us
vpd pdsource 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
rpd pdsource pd 1k
rdisch disch 0 1k

* bias, with both comparator tails on VLP as copies of the comparator's M4
xbias vin 0 pd vlp vlc bias
xtail1 0 vlp vin vin sg13_lv_pmos w=3u l=0.5u ng=3
xtail2 0 vlp vin vin sg13_lv_pmos w=3u l=0.5u ng=3

* loop gate held high
rrun vin run 10k
rcmp vin cmp 10k

* 2.6 MHz phase, a 10.4 MHz clock divided by four
vphi phisource 0 pulse(0 {1.2 + 0} 0 1n 1n 191.4n 384.8n)
rphi phisource phidrive 1k
xphi phi phidrive vlogic 0 output_cell

* Enables start at 1/2 (EN1 = A B D E, EN2 = F G H I). EN2 lines change in the
* middle of a P1 and EN1 lines in the middle of a P2, so no switch moves
* outside its own phase: 2/3 at 8.95 us, 1/3 at 13.95 and 14.14 us, 1/2 at
* 17.60 us, 2/3 again at 30.88 us. The sources swing to 1.2 V, the highest
* logic supply, so that no output cell PMOS is left half on.
.param hi=1.2
vs1a s1a 0 {hi}
vs1b s1b 0 pwl(0 {hi} 14.1414u {hi} 14.1424u 0 17.6046u 0 17.6056u {hi})
vs1c s1c 0 pwl(0 0 14.1414u 0 14.1424u {hi} 17.6046u {hi} 17.6056u 0)
vs1d s1d 0 pwl(0 {hi} 14.1414u {hi} 14.1424u 0 17.6046u 0 17.6056u {hi})
vs1e s1e 0 {hi}
vs1f s1f 0 0
vs1g s1g 0 0
vs1h s1h 0 0
vs1i s1i 0 0
vs2a s2a 0 0
vs2b s2b 0 0
vs2c s2c 0 pwl(0 0 8.9466u 0 8.9476u {hi} 13.949u {hi} 13.95u 0 30.8802u 0 30.8812u {hi})
vs2d s2d 0 0
vs2e s2e 0 0
vs2f s2f 0 {hi}
vs2g s2g 0 pwl(0 {hi} 8.9466u {hi} 8.9476u 0 13.949u 0 13.95u {hi} 30.8802u {hi} 30.8812u 0)
vs2h s2h 0 pwl(0 {hi} 8.9466u {hi} 8.9476u 0 13.949u 0 13.95u {hi} 30.8802u {hi} 30.8812u 0)
vs2i s2i 0 {hi}
r1a s1a d1a 1k
r1b s1b d1b 1k
r1c s1c d1c 1k
r1d s1d d1d 1k
r1e s1e d1e 1k
r1f s1f d1f 1k
r1g s1g d1g 1k
r1h s1h d1h 1k
r1i s1i d1i 1k
r2a s2a d2a 1k
r2b s2b d2b 1k
r2c s2c d2c 1k
r2d s2d d2d 1k
r2e s2e d2e 1k
r2f s2f d2f 1k
r2g s2g d2g 1k
r2h s2h d2h 1k
r2i s2i d2i 1k
xo1a en1a d1a vlogic 0 output_cell
xo1b en1b d1b vlogic 0 output_cell
xo1c en1c d1c vlogic 0 output_cell
xo1d en1d d1d vlogic 0 output_cell
xo1e en1e d1e vlogic 0 output_cell
xo1f en1f d1f vlogic 0 output_cell
xo1g en1g d1g vlogic 0 output_cell
xo1h en1h d1h vlogic 0 output_cell
xo1i en1i d1i vlogic 0 output_cell
xo2a en2a d2a vlogic 0 output_cell
xo2b en2b d2b vlogic 0 output_cell
xo2c en2c d2c vlogic 0 output_cell
xo2d en2d d2d vlogic 0 output_cell
xo2e en2e d2e vlogic 0 output_cell
xo2f en2f d2f vlogic 0 output_cell
xo2g en2g d2g vlogic 0 output_cell
xo2h en2h d2h vlogic 0 output_cell
xo2i en2i d2i vlogic 0 output_cell

* converter stage
xnonoverlap vin 0 phi run cmp p1 p1b p2 p2b nonoverlap
xcore vin 0 vout vlp vlc p1 p1b p2 p2b pd disch
+ en1a en1b en1c en1d en1e en1f en1g en1h en1i
+ en2a en2b en2c en2d en2e en2f en2g en2h en2i power_core
