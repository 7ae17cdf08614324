* bench clock and reference

* Both reach the converter through their source impedances: the clock with
* 1 ns edges through 1 kohm, the reference through 10 kohm.
.subckt clock_reference CLK VREF level=0.4
vclock clock 0 pulse(0 {vdd} 0 1n 1n 47.08n 96.15n)
rclock clock CLK 1k
vlevel level 0 {level}
rlevel level VREF 10k
.ends clock_reference
