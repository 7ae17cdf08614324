Comparator
==========

The comparator (cells/comparator.sch) is a continuous-time PMOS pair with a cross-coupled NMOS load. The pair sits in its own well and runs in weak inversion from a tail of eight bias units (0.4 uA at typical) gated by VBP. Each decision node (A on the INP side, B on the INN side) carries a diode-connected NMOS and the drain of a cross-coupled one 1.4 times wider, which gives about 17 mV of hysteresis at typical. Every load device has an rppd resistor in its source with an IR drop of 30 to 75 mV. The resistors then set the current ratios, so the load devices can be small (0.5 um by 1.4 um) without their mismatch dominating the offset, and the decision nodes stay light enough for the delay row.

A differential-to-single-ended stage reads both decision nodes. Two NMOS at 0.35 times the load density, with the same degeneration, mirror the A and B currents, and a small PMOS mirror compares them at node Y, so Y flips where A and B cross. Its current, 0.35 of the tail, is drawn only while A is high (OUT low). An inverter on VIN then drives OUT, which is high when INP is above INN.

While EN is low, a PMOS switch opens the tail and a PMOS holds Y at VIN, so OUT is low and no tail current flows. The second stage is then off as well, because the decision nodes fall to VSS.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - cell supply, 0.9 to 1.2 V, and ground
   * - VBP
     - in
     - tail bias from the bias cell
   * - EN
     - in
     - enable, 0 or VIN levels, low forces OUT low and stops the tail
   * - INP, INN
     - in
     - inputs, common mode 350 to 500 mV
   * - OUT
     - out
     - high while INP is above INN, rail to rail

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Devices
     - Size (width / length)
     - Reason
   * - tail
     - PMOS 32 / 1 um, 8 fingers
     - eight bias units, 0.4 uA, saturated at about 0.1 V
   * - tail switch
     - PMOS 2 / 0.13 um
     - 0.1 mV drop
   * - input pair
     - PMOS 8 / 1 um, 4 fingers, bulk at the tail node
     - weak inversion, narrow enough to keep the drain capacitance low
   * - diode loads
     - NMOS 0.5 / 1.4 um, rppd 186 kohm
     - degenerated, offset contribution about 1.5 mV
   * - cross-coupled loads
     - NMOS 0.7 / 1.4 um, rppd 134 kohm
     - ratio 1.4 for about 15 mV of hysteresis
   * - mirror NMOS
     - NMOS 0.175 / 1.4 um, rppd 536 kohm
     - 0.35 of the load current
   * - PMOS mirror
     - PMOS 0.3 / 0.3 um
     - small gate node for speed
   * - output inverter
     - PMOS 0.3 um, NMOS 0.15 um, 0.13 um long
     - drives a kit inverter and a few femtofarads
   * - wire loads
     - cparasitic 3 fF on A and on B
     - decision-node wiring

Results
-------

These figures come from benches/comparator.sp on the schematic, run with ``signoff sim signoff/sc_converter.toml comparator``. The bench makes VBP with the real bias cell and drives VREF through 10 kohm and INN from a source through 10 kohm. Each OUT drives a kit sg13g2_inv_1 on VLOGIC and 3 fF. The trip points come from 50 mV ramps at 3 mV/us. The delay is taken from INN crossing the trip point to OUT crossing VIN/2 for a 5 ns step that lands 20 mV beyond it, and each printed delay is the worse of the two edges. iin_ua is the supply of the 400 mV comparator in the worse of its two static states.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - delay_ns at 350, 400, 500 mV (limit 96 ns)
     - 73.6, 73.8, 88.7
     - 55.2, 55.1, 54.9
     - 44.0, 43.9, 43.6
   * - hysteresis_mv at 350, 400, 500 mV
     - 19.4, 19.4, 19.5
     - 16.7, 16.7, 16.8
     - 10.2, 10.2, 10.2
   * - iin_ua, with the output stage
     - 0.389
     - 0.510
     - 0.671

The mismatch run (``--samples 40`` at typical, 1.0 V) gave an offset sigma of 2.00 mV, with offsets from -4.3 to 5.4 mV, delays from 44.6 to 65.0 ns, hysteresis from 10.0 to 26.9 mV and a supply from 0.46 to 0.62 uA. One crossing was run outside the sign-off, in a scratch deck with the fast models at 70 C and 0.9 V: delays of 44 ns and a hysteresis of 10.1 mV. With EN low, OUT stays at VSS and the cell draws 8.6 nA at the fast corner with the bias in power-down.

At the slow corner with the inputs at 500 mV the pair needs 0.38 V of VSG, which leaves the tail about 25 mV of VSD. The tail current then falls by about a third, and that case sets the worst delay.

Design failures
---------------

Delay of 200 ns with undegenerated loads
   Loads of 2 um by 4 um gave about 100 fF on each decision node, and the low node charged at a third of the tail current. Smaller loads alone raised the offset sigma to 2.4 mV at 3 um2, so the loads are now degenerated and only 0.7 um2.

Second stage reading B alone switched early
   A common-source stage on B flipped while B crept up ahead of the latch, which shrank the hysteresis and shifted the offset. The mirror stage now switches where A and B cross.

PMOS-pair second stage could not reach VIN
   A PMOS pair on the decision nodes could only pull Y up to its own source, about 0.56 V, so the output inverter conducted. It was replaced by the NMOS and PMOS mirrors.

Latching second stage slower than the mirror
   A cross-coupled PMOS pair fed from one current source drew no static current, but its shared source node swung 0.5 V at 0.1 uA and added about 30 ns. It was dropped.

Slow PMOS mirror gate
   A 2 um by 1 um PMOS mirror at 75 nA added about 40 ns to the falling edge of OUT. The mirror is now 0.3 um by 0.3 um.

Hysteresis of 5.5 mV at the fast corner
   At 70 C the decision nodes sit only about three nUT above VSS, so the cross-coupled device is still in triode when the diodes turn on, and the latch trips below the designed current ratio. A ratio of 1.4 instead of 1.25 brings the fast corner to 10.2 mV and keeps the slow corner at 19.4 mV.

rhigh degeneration spread
   rhigh changes by about 33% from typical to either corner, which raised the decision-node swing at slow. The degeneration now uses rppd, which changes by about 10%.

Wide input pair slower at 500 mV
   A 24 um pair lowers VSG by only about 20 mV, and its drain capacitance added more delay than the headroom saved. Tying the pair well to VBP for forward body bias helped only the 500 mV case and slowed the others. The pair is 8 um wide.
