Comparator
==========

The comparator (cells/comparator.sch) is a continuous-time PMOS pair with a cross-coupled NMOS load. The pair sits in its own well and runs in weak inversion from a tail of three limiter units gated by VBP. In the converter VBP is the bias cell's VLP, at which one limiter unit (PMOS 1 / 0.5 um) carries 0.1 uA at every corner, so the tail carries 0.31 to 0.32 uA at all three. Each decision node (A on the INP side, B on the INN side) carries a diode-connected NMOS and the drain of a cross-coupled one from the other node. Every load device has an rppd resistor in its source with an IR drop of 30 to 75 mV. The resistors then set the current ratios, so the load devices can stay near 1 um2 without their mismatch dominating the offset, and the decision nodes stay light enough for the delay row.

Both trip points are placed below INP by design. The INP device is 1.225 times as wide as the INN device, so the pair balances with INP about n UT ln 1.225 = 6 mV above INN. OUT rises once INN falls 6 mV plus half the hysteresis below INP, and falls once INN comes back to 6 mV less half the hysteresis below INP. In the main comparator (INP = VREF, INN = VOUT) every P2 carries VOUT well past the upper trip point, so the shift centres the regulated ripple on Vref. In the check comparator (INP = TAP, INN = VREF) the tap must exceed Vref by about 6 mV, which makes the check slightly conservative. The shift follows absolute temperature, from 5.8 mV at the slow corner to 6.9 mV at the fast one.

The cross-coupled devices (1 um long) are shorter than the diodes (1.68 um), which keeps the hysteresis nearly independent of the process corner. At 27 C the ss and ff models move it by at most 1.3 mV, and it grows with temperature roughly as UT does (14.7 mV at 0 C and 0.9 V, 17.6 mV at 70 C and 1.2 V, on typical models). At the three corners it lands at 13.4 to 16.5 mV.

A differential-to-single-ended stage reads both decision nodes. Two NMOS with 0.35 of the diode W/L, degenerated in the same proportion, mirror the A and B currents. The B mirror feeds the diode of a small PMOS mirror, whose output meets the A mirror at node Y, so Y flips where A and B cross: it is high while B is above A. Its current, 0.35 of the tail, is drawn only while B is high, that is while OUT is high and the stage runs, which at 6 µA is about a third of the time. Two inverters on VIN then drive OUT, which is high while B is above A.

While EN is low, a PMOS switch opens the tail and an NMOS gated by the enable inverter holds Y at VSS, so OUT is low and no tail current flows. The second stage is then off as well, because the decision nodes fall to VSS.

The schematic is drawn with wires, VIN at the top and VSS at the bottom, the pair and its loads in the middle and the output stage on the right. Labels stand only on ports; the wire from the enable inverter to the Y hold crosses others without joining them. ``make schematics`` draws the picture below. xschem writes it as SVG, because it writes PNG only with a display, and rsvg-convert turns that into doc/schematics/comparator.png.

.. image:: ../schematics/comparator.png
   :width: 100%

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
     - tail gate, the bias cell's VLP in the converter
   * - EN
     - in
     - enable, 0 or VIN levels, low forces OUT low and stops the tail
   * - INP, INN
     - in
     - inputs, common mode 350 to 500 mV
   * - OUT
     - out
     - rail to rail, rises when INP - INN exceeds 6 mV plus half the hysteresis, falls when it drops below 6 mV less half the hysteresis

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Devices
     - Size (width / length)
     - Reason
   * - tail
     - PMOS 3 / 0.5 um, 3 fingers
     - three limiter units, 0.3 uA, saturated at about 0.1 V
   * - tail switch
     - PMOS 2 / 0.13 um
     - 0.1 mV drop
   * - input pair
     - PMOS 9.8 / 1 um (INP) and 8 / 1 um (INN), 4 fingers each, bulk at the tail node
     - weak inversion, width ratio 1.225 for the 6 mV shift, narrow enough to keep the drain capacitance low
   * - diode loads
     - NMOS 0.6 / 1.68 um, rppd 186 kohm
     - degenerated, 1 um2 for the offset
   * - cross-coupled loads
     - NMOS 0.74 / 1 um, rppd 134 kohm
     - hysteresis 13.4 to 16.5 mV over corners
   * - mirror NMOS
     - NMOS 0.175 / 1.4 um, rppd 536 kohm
     - 0.35 of the diode W/L
   * - PMOS mirror
     - PMOS 0.3 / 0.3 um
     - small gate node for speed
   * - two output inverters
     - PMOS 0.3 um, NMOS 0.15 um, 0.13 um long
     - the second drives a kit inverter and a few femtofarads
   * - Y hold
     - NMOS 0.15 / 0.13 um
     - Y at VSS while EN is low, minimum size leaks least
   * - wire loads
     - cparasitic 3 fF on A and on B
     - decision-node wiring

Results
-------

The tail of three limiter units on VLP replaced a tail of eight PMOS bias units (32 / 1 um) on the former bias cell's PTAT VBP, which carried 0.33, 0.40 and 0.50 uA at slow, typical and fast. With the present tail, the comparator bench on the schematics of the comparator and of the bias cell, run outside the sign-off on scratch netlists of the bias before its boost was changed (not a commit), gave a worst delay of 83 ns at slow, 57 ns at typical and 50 ns at fast (limit 96 ns), a hysteresis of 13.7 to 14.4 mV at slow, 16 mV at typical and 12.2 mV at fast, and an offset sigma of 2.51 mV over 40 samples at typical and 1.0 V. The delay at slow is nearly unchanged, because the slow tail current is nearly the same, while at fast the tail gives up speed that the delay row does not need. The README's table holds the sign-off figures of every comparator row.

The figures below are of the former tail and of the cell before its second stage's mirror was turned (see Design failures, where the later figures stand). They come from benches/comparator.sp on the schematic, run with ``signoff sim signoff/sc_converter.toml comparator``. The bench makes VBP with the real bias cell and drives VREF through 10 kohm and INN from a source through 10 kohm. Each OUT drives a kit sg13g2_inv_1 on VLOGIC and 3 fF. The trip points come from 60 mV ramps at 3 mV/us, centred on the designed trip centre 6 mV below Vref. offset_mv is the trip centre minus Vref at 400 mV, so it includes the designed shift. The delay is taken from INN crossing the trip point to OUT crossing VIN/2 for a 5 ns step that lands 20 mV beyond it, and each printed delay is the worse of the two edges. iin_ua is the supply of the 400 mV comparator in the worse of its two static states.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - trip points at Vref 350 mV, lower and upper (mV)
     - 337.2, 351.2
     - 335.5, 352.0
     - 336.1, 350.1
   * - trip points at Vref 400 mV, lower and upper (mV)
     - 387.2, 401.2
     - 385.5, 402.0
     - 386.1, 400.1
   * - trip points at Vref 500 mV, lower and upper (mV)
     - 487.6, 500.9
     - 485.5, 502.0
     - 486.1, 500.1
   * - offset_mv at 400 mV
     - -5.79
     - -6.23
     - -6.90
   * - hysteresis_mv at 350, 400, 500 mV
     - 14.0, 14.0, 13.4
     - 16.5, 16.5, 16.5
     - 13.9, 13.9, 14.0
   * - delay_ns at 350, 400, 500 mV (limit 96 ns)
     - 74.3, 74.4, 86.4
     - 54.9, 54.7, 54.6
     - 43.2, 43.1, 42.8
   * - iin_ua, with the output stage
     - 0.382
     - 0.506
     - 0.670

The mismatch run (``--samples 40`` at typical, 1.0 V) gave an offset sigma of 2.29 mV, with offsets from -10.6 to -0.5 mV, delays from 45.8 to 63.4 ns, hysteresis from 9.5 to 24.7 mV and a supply from 0.45 to 0.61 uA. One crossing was run outside the sign-off, in a scratch deck with the fast models at 70 C and 0.9 V: delays of 43 ns and a hysteresis of 13.8 mV. With EN low, OUT stays at VSS and the cell draws 8.5 nA at the fast corner with the bias in power-down (also a scratch deck).

At the slow corner with the inputs at 500 mV the pair needs 0.38 V of VSG, which leaves the tail about 25 mV of VSD. The tail current then falls by about a third, and that case sets the worst delay.

Planted fault
-------------

The [[fault]] entry comparator_tail_starved applies tests/faults/comparator_tail_starved.patch to a copy of the project. The patch gives the tail its three fingers but the 1 um width of one limiter unit, a slip that starves the pair. On the present cell the patched copy gave delays of 121 ns at typical, 190 ns at slow and 84 ns at fast, so the delay row fails at typical and slow. The table below is from the former tail, whose patch kept eight fingers at the 4 um width of one bias unit. It was checked on a patched copy with ``signoff sim signoff/sc_converter.toml comparator --corner typical,slow,fast --samples 0`` (schematic), against the same command on the clean cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - delay_ns, worst of 350, 400, 500 mV, clean (limit 96 ns)
     - 85.3
     - 53.8
     - 42.2
   * - delay_ns, worst of 350, 400, 500 mV, patched
     - 352.0
     - 185.9
     - 102.7
   * - hysteresis_mv, patched
     - 12.0
     - 12.7
     - 5.9
   * - iin_ua, clean and patched
     - 0.382, 0.051
     - 0.506, 0.085
     - 0.670, 0.149

The delay row fails at every corner and every run finishes. On the patched copy the 40-sample mismatch run at typical also gave an offset sigma of 3.19 mV, over its 3 mV limit. ``signoff run signoff/sc_converter.toml --only faults`` was started once and stopped, because it reruns the clean rows with the whole-circuit benches first.

Design failures
---------------

Delay of 200 ns with undegenerated loads
   Loads of 2 um by 4 um gave about 100 fF on each decision node, and the low node charged at a third of the tail current. Smaller loads alone raised the offset sigma to 2.4 mV at 3 um2, so the loads are now degenerated and only 0.7 um2.

Second stage reading B alone switched early
   A common-source stage on B flipped while B crept up ahead of the latch, which shrank the hysteresis and shifted the offset. The mirror stage now switches where A and B cross.

PMOS-pair second stage could not reach VIN
   A PMOS pair on the decision nodes could only pull Y up to its own source, about 0.56 V, so the output inverter conducted. It was replaced by the NMOS and PMOS mirrors.

Second stage drawing its current while the stage was idle
   The PMOS mirror's diode sat on the A side, so the second stage drew 0.35 of the tail while A was high, that is while OUT was low and the stage idle, about two thirds of the time at 6 µA. The efficiency bench at fast, on the drawn core, bias and nonoverlap folded, gave 49.66% against 50%. A scratch copy of that run with a sense source on each block's VIN found 5.18 µA from VIN: 3.83 µA into the power core (3.46 µA through the limiters, against 3.24 µA for an ideal 1/2 at the 6.49 µA that the kit NMOS load then draws), 0.64 µA into the main comparator, 0.32 µA into the bias, 0.29 µA into the nonoverlap generator and 0.09 µA into the ladder and the check comparator. The diode now sits on the B side, so the second stage draws while OUT is high, and a second inverter restores OUT's polarity. The same copy gave 50.21%, with 0.60 µA into the main comparator, and ``signoff sim`` of the efficiency bench at fast 50.215%. The comparator bench gave a delay of at most 81.3 ns at slow (85.1 ns before), because the falling edge of OUT, which set the worst delay, now pulls Y down directly, and the rising edge passes the mirror instead. At typical the 40-sample run gave an offset sigma of 2.42 mV and a hysteresis of 17.0 mV. At slow and 0.9 V the 40 samples gave delays of 62.2 to 89.5 ns, where one seed reached 102.3 ns before (design review R12).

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

Trip points centred on Vref left the ripple high
   With a symmetric pair the trip centre sat at Vref, and each P2 carried VOUT well past the upper trip point, so the converter's ripple was centred about 7 mV above Vref. The INP device is now 1.225 times as wide as the INN device, which moves both trip points about 6 mV below INP.

Hysteresis from 10.2 to 19.4 mV over corners
   With cross-coupled devices as long as the diodes (1.4 um), the hysteresis moved little with temperature but strongly with the process corner (20.2 mV on ss and 12.6 mV on ff models at 27 C). Cross-coupled devices 1 um long under 1.68 um diodes cut the process shift to at most 1.3 mV, and the corners now give 13.4 to 16.5 mV.

Offset sigma of 2.7 mV with small cross-coupled devices
   A first cut with 0.67 um by 0.8 um cross-coupled devices (0.54 um2) and the old diodes held the hysteresis at 14.1 to 16.5 mV but raised the offset sigma over the 40 samples from 2.0 to 2.71 mV. The diodes and cross-coupled devices were enlarged to 1.0 and 0.74 um2 at the lengths above, which brought the sigma to 2.29 mV and costs 7 ns at the slow corner and 500 mV.

Stacked cross-coupled devices too slow
   Two 0.8 um devices in series, to double the area at the same length, behaved like one long device and added gate capacitance, and the slow delay at 500 mV rose to 108 to 114 ns. They were dropped.

Phase marker read inside a step
   Phase edges of 1 ns that ended after a stimulus segment began let the edge from phase 2 back to 0 pass through phase 1, and let phase 3 end inside the 5 ns step of INN, where the overdrive check read INN 1.3 mV off. The marker now only rises, and each edge ends where its segment starts.
