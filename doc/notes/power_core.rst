Power core
==========

The power core (cells/power_core.sch) holds the nine switches A to I of the stage, their nine drivers, the two 100 pF flying capacitors CF1 and CF2, the output discharge and a leakage sink on VOUT. The controller chooses the ratio by the enable lines, and a switch X is closed when (P1 and EN1X) or (P2 and EN2X). The phase table of each ratio is in the architecture and is not repeated here.

Switches A and B charge the top plates T1 and T2 from VIN. Each is a PMOS limiter of 150 units of the bias replica (sg13_lv_pmos, 1 um wide and 0.5 um long), whose gate stays at VLP in every phase, then a PMOS cascode of 150 units of the replica cascode (0.3 um wide and 0.25 um long), whose gate stays at VLC, then a PMOS switch driven between 0 and VIN. The cascode holds the limiter drain (la, lb) about 0.12 V below VIN while the switch is closed, at the VSD of the replica, so the limiter carries 150 times the replica current whatever the top plate does. Nothing sits in parallel with a limiter. C to G are transmission gates, and H and I are NMOS switches to ground. The bottom plates B1 and B2 are the Metal5 plates of the MIM units.

Each driver is an AOI22 of P1, EN1X, P2 and EN2X. Its output is low while the switch must be closed, and two inverters follow it. The first drives the switch NMOS (closeX) and the second the switch PMOS (openX). H and I have no PMOS and keep only the first inverter.

Two NMOS discharge VOUT, one gated by PD and one by DISCH. Either one alone takes 660 pF from 0.43 V to 20 mV in 2 us at the slow corner.

Between bursts every switch is open, and the stage can only add charge to VOUT. The open switches of A and B leak their top plates up to VIN within about a millisecond at the fast corner, and the PMOS of F and G then have source and gate both at VIN and leak from T1 and T2 into VOUT. The leakage sink M125 takes this charge out again. It is a PMOS of four 2 um fingers at minimum length, the unit of the PMOS of F and G, with its gate, source and well on VOUT and its drain on VSS, so it sits at the same VSG of zero as they do and follows them over process and temperature. With twice their width it outweighs them at every VOUT of the Vref range, so the comparator, and not the leakage, decides when VOUT has fallen far enough for the next burst. It draws about 8 nA from VOUT at fast (ff, 70 C), from a scratch copy of the idle_drift run folder with VOUT held at 400 mV and the sink added to the extracted core by hand, and about 0.2 nA at typical, from a scratch deck of the device alone at 400 mV.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - VIN, VSS
     - supply
     - input cell and ground
   * - VOUT
     - output
     - converter output
   * - VLP
     - in
     - limiter gate bias from the bias cell, at VIN in power-down
   * - VLC
     - in
     - cascode gate bias from the bias cell, at VIN in power-down
   * - P1, P2
     - in
     - phases from the nonoverlap generator
   * - P1B, P2B
     - in
     - phase complements, not used by the drivers of this cut
   * - PD
     - in
     - power-down, high discharges VOUT
   * - DISCH
     - in
     - high during the controller's wake-up wait, discharges VOUT
   * - EN1A to EN1I
     - in
     - switches closed in P1, 0 or VIN levels
   * - EN2A to EN2I
     - in
     - switches closed in P2, 0 or VIN levels

The port order is VIN VSS VOUT VLP VLC P1 P1B P2 P2B PD DISCH EN1A to EN1I EN2A to EN2I.

In power-down the controller holds every enable low and the nonoverlap generator holds both phases low, so every switch is open.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Device
     - W / L (um)
     - Reason
   * - limiters A, B
     - PMOS 150 / 0.5, 150 fingers
     - 150 replica units, 0.5 um long for a small channel charge
   * - cascodes A, B
     - PMOS 45 / 0.25, 150 fingers
     - 150 replica cascode units, little gate charge on VLC
   * - switches A, B
     - PMOS 20 / 0.13, 4 fingers
     - 1.5 kohm with the source at 0.6 V, slow 0.9 V
   * - C
     - NMOS 4 / 0.25, PMOS 4 / 0.13
     - NMOS for Vout/2 at 2/3, PMOS for (Vin+Vout)/2 at 1/3
   * - D, E, F, G
     - NMOS 10 / 0.35, PMOS 2 / 0.13
     - the longer NMOS has the lower threshold and carries the current at Vout
   * - H, I
     - NMOS 2 / 0.13
     - source at ground
   * - discharge
     - NMOS 2 / 0.13, two
     - 660 pF to 20 mV in 2 us at slow
   * - leakage sink
     - PMOS 8 / 0.13, 4 fingers, own well on VOUT
     - twice the PMOS of F and G at the same VSG of zero
   * - AOI22
     - NMOS 0.5, PMOS 1, at 0.13
     - stacked pairs
   * - first inverter
     - NMOS 0.6, PMOS 1.2, at 0.13
     - switch NMOS gate, about 40 fF
   * - second inverter
     - NMOS 0.3, PMOS 0.6, at 0.13
     - switch PMOS gate
   * - CF1, CF2
     - 80 cap_cmim units of 28.8 by 28.8 each
     - 1.25 pF a unit, 99.9 pF an array, 8 by 10 in layout

The core is drawn (see Layout), so its plate and wiring loads come from extraction and the schematic carries no estimated loads.

In the schematic CF1 and CF2 are instance arrays, CF1[79:0] and CF2[79:0], of one 28.8 um unit, so the netlist names the units XCF1[79] to XCF2[0]. LVS and the extraction match the arrays by connection, not by name.

At Vout the PMOS of a transmission gate is nearly off and the NMOS has only VIN - 0.4 V of gate drive. At the slow corner a minimum-length NMOS with 1 um fingers needs 300 kohm um there. The reverse short-channel effect lowers the threshold of longer devices, and 5 um fingers at 0.35 um need 14 kohm um.

At 2/3, slow and 0.9 V the top plate starts P1 near 0.6 V, which leaves 0.3 V for the stack of A or B. The limiter takes 0.10 V, the cascode about 0.1 V to stay saturated and the switch 20 mV, so the stack stays a current source through P1.

Switch resistance at the slow corner and 0.9 V, with 10 mV across the closed switch (the switches are those of the first cut and these values were not measured again):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Switch
     - Node voltage
     - Resistance
   * - A, B
     - 0.6 V and 0.7 V
     - 1.45 kohm and 0.49 kohm
   * - C
     - 0.2 V and 0.8 V
     - 0.78 kohm and 1.33 kohm
   * - D, E, F, G
     - 0.37 V, 0.40 V and 0.43 V
     - 0.96, 1.36 and 2.13 kohm
   * - H, I
     - 0 V
     - 0.66 kohm

Testbench
---------

benches/core.sp runs the nonoverlap generator and the power core with the bias cell making VLP and VLC. PHI is a 2.6 MHz square through 1 kohm, RUN and CMP are held high through 10 kohm, and the enables come from bench sources through transistor copies of two kit inv_1 on a logic supply that follows VIN. The whole-circuit benches now stand for each controller output cell with one inv_1, driven with the complement of its bit; in both, the enable lines are driven by the same last stage, and the core bench was not changed to match. A bench source holds VOUT at 400 mV. The bench releases PD at 0.1 us, then steps through six settings and marks a window of at least three whole cycles in each. measure/core.py prints the mean current into VOUT over whole P1-to-P1 cycles in each window. Run it with ``signoff sim signoff/sc_converter.toml core --corner typical``. With steps of at most 2 ns, one corner took 4.5 CPU minutes at typical in a ``signoff sim`` run on the schematic. The table below is from the schematic with its estimated wire loads, before the core was drawn. The figures on the extracted core are in Layout.

.. list-table::
   :header-rows: 1
   :widths: 30 20 16 17 17

   * - Figure (uA)
     - Setting
     - Slow
     - Typical
     - Fast
   * - ion_half_ua
     - 1/2, corner Vin
     - 19.7
     - 30.1
     - 37.4
   * - ion_twothirds_ua
     - 2/3, corner Vin
     - 18.2
     - 23.1
     - 28.7
   * - ion_third_ua
     - 1/3, corner Vin
     - -42.7
     - -46.9
     - -1.5
   * - ion_half_1v0_ua
     - 1/2, 1.0 V
     - 25.8
     - 30.1
     - 32.7
   * - ion_half_1v2_ua
     - 1/2, 1.2 V
     - 27.9
     - 33.5
     - 39.3
   * - ion_twothirds_1v2_ua
     - 2/3, 1.2 V
     - 20.1
     - 24.5
     - 29.2

Every row of the core is met at the three corners, but with little room: ION at 1/2 and 1.2 V is 39.3 uA at fast against 40, and ION at 2/3 is 18.2 uA at slow against 18. The spread of ILIM itself (0.81 to 1.22 of typical) uses most of the window, and the rest goes to what is left of the coupling into VLP and VLC, which grows with VIN minus the top plate. With VLP and VLC from stiff sources at the bias cell's DC levels, ION at fast and 1.2 V is 35.2 uA at 1/2 and 26.7 uA at 2/3, so the cell still adds 12% and 7% there, against about 25% before the cascode. At 1.0 V and below it adds less than the bottom plates take back, and ION at 1/2 and 1.0 V is within 1% of 2 ILIM at typical. After a VIN step the bias cell needs several microseconds to come back, because VLC settles through 7 Mohm and 1 pF and IREP itself rises by 3% from 1.0 to 1.2 V at fast. The window at 1/2 and 1.2 V therefore reads 5% more than the first window at fast, although both are at 1.2 V.

The ratio 1/3 needs about 1.25 V of Vin at 400 mV. Below that the top plate of CF1 rises above VIN in P1, the limiter and switch A conduct backwards, and the stage takes charge from VOUT back to VIN. The negative ion_third_ua shows this, so the controller must never choose 1/3 below that level.

In power-down at the fast corner the core leaks 51 nA with VLP and VLC at VIN (a scratch deck with PD high and every enable low). With VLP left low the limiters stay on and the A and B switches leak, which raised it to 178 nA in the first cut, so the bias cell must pull VLP and VLC to VIN in power-down.

Layout
------

layout/power_core.tcl draws the core in Magic, and ``make layout`` runs it to write build/layout/power_core.gds. Every device comes from the kit's Magic generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim), and every wire is placed by the script. ``make plot`` draws doc/power_core_layout.png from the GDS with KLayout.

.. image:: ../power_core_layout.png
   :width: 40%

Floorplan
~~~~~~~~~

The two flying capacitors are equal arrays of 10 by 8 cap_cmim units of 28.8 by 28.8 um (829 um2 each, under the 5,625 um2 that MIM.g allows), CF1 above and CF2 below a centre row of 306 um. In each array the Metal5 bottom plates are joined by a Metal5 bus along the edge that faces the centre row (B1, B2), and the TopMetal1 top plates by a TopMetal1 bus next to it, which every column reaches with its own tab (T1, T2).

The centre row holds, from the bottom: the NMOS channel, the NMOS row, the gate channel, the PMOS row, the PMOS channel and the limiter stacks. Along the rows there are nine slots, one for each driver and its switch, and a tenth for the two discharge NMOS. The gate channel is empty to the right of the tenth slot, and the leakage sink stands there in an n-well of its own, with its well tie under the device and its stripes dropping to the VSS and VOUT tracks of the NMOS channel. Each terminal drops on Metal2 to a Metal3 track of its net in the channel next to its row, and Metal4 risers join a net's tracks in different channels. The tracks of T1, B1, T2, B2 and VOUT keep two empty tracks (1.5 um) between them. The nets that switch every cycle (each driver's y, close and open, and P1, P2, P1B and P2B) keep at least one empty track between them, and the three risers of a driver stand 1.2 um apart. T1, B1, T2, B2 and VOUT leave the channels on 1 um Metal4 risers at the right end, beyond the stacks, and climb to the buses of their array. Every port is labelled at the left edge, on Metal3 except VLP (Metal2) and VLC (Metal1). The substrate is tied only to VSS, under the NMOS row. The n-well of the PMOS row and the limiters is tied to VIN under the PMOS channel and above the limiters, and the sink's n-well is tied to VOUT.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - area_um2 of the drawn cell
     - 179,320 um2
     - signoff run of power_core.toml (drc, lvs and pex)
   * - width by height
     - 306 by 586 um
     - Magic's cell box

Matching and shielding
~~~~~~~~~~~~~~~~~~~~~~

The limiters of A and B are one PMOS of 300 fingers of 1 by 0.5 um, whose drain stripes alternate between la and lb. Each drain serves the two fingers on either side of it, so A and B each have 150 fingers, spread evenly over the same 264 um of diffusion with the same sources and gate strap. Under each drain sits its cascode, two fingers of 0.3 by 0.25 um, in a row for A and a row for B.

VLP is the gate strap along the top of the limiter row. It enters on Metal2 at the left, and a VIN Metal3 plate lies over both, with the n-well tie between the strap and the plate. VLC is the gate line of the two cascode rows, between the la buses and the ka and kb buses. The plate risers lie beyond the right end of the stacks, and P1, P2 and the driver outputs stay in the channels below them, so no switching net crosses VLP or VLC. The coupling that raised ION in the first cut came through the limiters' own gate-drain charge (see Design failures), and the layout adds almost nothing to it. In Magic's extraction VLP has 107.6 fF, of which 85.2 fF goes to VIN and 0.43 fF to T1, T2, B1, B2, P1, P2 and the driver outputs together. VLC has 101.2 fF, of which 50.5 fF goes to VIN and 0.23 fF to those switching nets.

Extraction
~~~~~~~~~~

The extraction is capacitance only (parasitics "c"). The table compares the drawn loads with the estimates that the schematic carried before.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Net
     - Extracted, total
     - Of which
     - Former estimate
   * - B1, B2
     - 874 fF, 862 fF
     - 576 fF to VSS, 258 fF to T1 or T2
     - 0.6 pF to VSS
   * - T1, T2
     - 397 fF, 410 fF
     - 85 fF, 97 fF to VSS
     - 50 fF to VSS
   * - VOUT
     - 85 fF
     - 36 fF to VSS, 15 fF to B1
     - 100 fF to VSS

The capacitance between a top and a bottom plate lies across a flying capacitor and costs no charge. With the plate tracks at the narrow pitch of the other tracks, B1 and T1 had 92 fF and 85 fF more, most of it to each other's tracks and to VOUT, and ION at 2/3 at slow was 17.95 uA instead of 17.99 uA (core bench, ``signoff run`` of power_core.toml before the change, and ``signoff sim`` at slow after it).

Magic extracts every finger as a device of its own, 732 in all. The core bench with those ran for more than 24 CPU minutes at typical without finishing and was stopped, against 4.5 on the schematic. ``make extracted`` therefore runs ``signoff extract`` and then layout/fold_fingers.py, which writes the fingers that share model, gate, bulk, both diffusions, length and width back as one device of ng fingers with the summed width, junction areas and perimeters. That gives the schematic's 124 transistors with every capacitor of the extraction. The pex check of signoff compares the folded netlist with the schematic and with Magic's capacitance, and both configurations simulate it.

Results on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In these runs the bias cell and the nonoverlap generator are simulated from their schematics beside the extracted core.

These figures come from ``signoff sim signoff/sc_converter.toml core`` at each corner, with the drivers' tracks spaced and M12 of the bias 0.5% wider.

.. list-table:: ION of the extracted core, uA
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (limit)
     - Slow
     - Typical
     - Fast
   * - ION at 1/2, the corner's Vin (at most 40)
     - 19.61
     - 29.76
     - 36.98
   * - ION at 2/3, the corner's Vin (18 to 40)
     - 18.15
     - 23.00
     - 28.46
   * - ION at 1/2, 1.0 V (at least 12)
     - 25.81
     - 29.95
     - 32.37
   * - ION at 1/2, 1.2 V (at most 40)
     - 28.01
     - 33.42
     - 38.97
   * - ION at 2/3, 1.2 V (at most 40)
     - 20.22
     - 24.48
     - 29.02

The narrowest rows are ION at 2/3 and slow, 0.8% over its floor, and ION at 1/2 and 1.2 V at fast, 2.6% under its ceiling. The core's own configuration, signoff/power_core.toml, runs the same bench with the drawn bias and nonoverlap extracted as well. At fast it gave 36.93 uA at 1/2 and the corner's Vin, 39.08 uA at 1/2 and 1.2 V and 28.19 uA at 2/3 (``signoff sim signoff/power_core.toml core --corner fast``). ION at 1/2 and 1.0 V read 30.61 uA there, against 32.37 uA with the schematic bias and nonoverlap, and the cause of that 5% was not traced.

Design failures
---------------

Gate of switch D tied to ground
   The first driver nets were named gnX, and ngspice folds node names to lower case, so gnD became gnd, which it reads as ground. The driver nets are now closeX and openX.

Transmission gates at Vout near 30 kohm at slow
   Minimum-length NMOS with narrow fingers sit below threshold at 0.4 V, 0.9 V and 0 C. The NMOS of D to G now use 0.35 um channels with 5 um fingers, which brings them to 1.4 kohm.

ION at 2/3 depends on the starting charge
   At 2/3 the two capacitors carry the same current in both phases, so a difference between their voltages is removed only by the limiter that leaves saturation, over many cycles. A scratch run that started the bench in P2 left CF1 near 0 V and CF2 near 0.4 V. The testbench therefore enters 2/3 from 1/2, where both capacitors start equal, as they do in a wake-up.

ION 20% to 30% above the plan's 2 ILIM and 1.5 ILIM
   The limiter drains swung between VIN, while a switch was open, and the top plate, while it was closed. About 105 fF/V of gate-drain charge per limiter coupled this step into VLP, which had about 2 pF, so VLP stepped by 16 to 40 mV each phase and sat lower in P1 than on average. A 30 fF MIM from each close signal to VLP gave 40.9 uA at 1/2, fast and 16.4 uA at 2/3, slow, and an extra 10 pF kept the bias cell from starting within 7 us. The limiters now have a cascode at VLC, 0.5 um channels, 4.1 pF on VLP and 1 pF on VLC, with a stronger start-up boost in the bias cell.

Cascode alone removed a third of the kick
   With the switch open the limiter carries no current, so its drain rises to VIN whatever the cascode does, and its channel charge turns over at every edge. With 1 um channels the cascode took the kick from 38 fC to 24 fC per limiter. The channel charge goes as the square of the length, so the limiter unit is now 0.5 um long, which gives about 8 fC.

Limiter current 14% high from the cascode gate charge
   In a scratch deck with the switches toggled at 2.6 MHz, a cascode unit of 0.5 by 0.5 um kicked VLC by 60 mV at each edge, through its overlap with the switch node, and the limiters followed their drain through DIBL. The cascode unit is now 0.3 by 0.25 um, and VLC has 1 pF to VIN and is fed through 7 Mohm, so that its ripple does not also pull VLP through R2.

Contact pads under the Metal1 area rule on narrow fingers
   The generator's contact stripes on the 0.3 um cascode fingers, and on the inner nodes of the 0.5 um AOI22 stack, cover less than the 0.09 um2 of M1.d, and KLayout's deck found 464 of them. The script lengthens every stripe of a device of 0.6 um or less away from its gates, and gives each inner node a Metal2 stub for M2.d.

Metal2 notch at the first gate track
   A 0.2 um drop between the 0.3 um pads of its Via1 and Via2, 0.18 um apart, left notches under M2.b. The gate drops are now 0.3 um wide.

Cascode drops against switch drops on the ka and kb tracks
   The cascode drains dropped to the ka and kb tracks in the PMOS channel, where the drains of switches A and B rose to the same tracks, and three pairs of columns came within 0.21 um. The stacks now have their own ka and kb buses, which Metal4 risers join to the channel tracks left of the first slot.

Extracted core bench five times slower than the schematic
   Magic writes each of the 300 limiter and 300 cascode fingers as a device, and the PSP model is evaluated once per device. The build folds parallel fingers back into multi-finger devices (see Extraction), which brought the core bench from more than 24 to about 10 CPU minutes a corner.

ION at 2/3 at slow under 18 uA on the extracted core
   The drawn core loads the plates more than the schematic's estimates did, mainly the top plates with 85 to 97 fF to VSS against 50 fF, and the limiter charge that these loads take is missing at VOUT. ION at 2/3 at slow fell from 18.24 uA (schematic with estimated loads) to 17.95 uA. Spacing the plate tracks brought it to 17.99 uA, still under the 18 uA of core_ion_twothirds_min. The layout has no large load left to remove, so the IREP sink M12 of the bias cell is now 0.5% wider, which raises ILIM by 0.5% at every corner. ION at 2/3 and slow is then 18.15 uA, and ION at 1/2 and 1.2 V at fast 38.97 uA against 40 (``signoff sim`` of the core bench at slow and fast).

Efficiency at fast under 50% on the extracted core
   The efficiency bench at fast gave 49.14% with the extracted core, against 55.69% with the schematic core, which carries no plate or wiring loads. Two scratch copies of that run folder, run by hand with ngspice, located the loss. Without the 576 fF from each bottom plate to VSS the efficiency was 50.97%, and without any extracted wiring capacitance 56.32%. Most of the rest was charge that VIN delivers at every edge into the wiring of the drivers, which switch in every cycle: their y, close and open tracks ran side by side (78 fF between close and y and 62 fF between close and open, over the nine drivers), and the P1 and P2 tracks shared 63 fF. With empty tracks between these nets and the risers 1.2 um apart, the couplings fell to 35, 28 and 51 fF, and the efficiency at fast rose to 50.88% (``signoff sim`` of the efficiency bench at fast). The bottom plates cannot shed their load, because the Metal5 plate of a MIM unit faces the substrate over its whole area.

VOUT lifted out of the band by leakage at no load on fast silicon
   With the stage parked between bursts at 1/2 and no load, at fast (ff, 1.2 V, 70 C), VOUT rose from 410 mV to 624 mV in 100 ms (the idle_drift bench before the sink). The open switches of A and B leaked T1 and T2 up to 1.19 V within a millisecond, and the PMOS of F and G, with source and gate both at VIN, then leaked 2.5 nA and 1.7 nA into VOUT, against 1.2 nA out through each discharge NMOS (a scratch copy of the run folder with VOUT held at 430 mV by a source and a meter in every device on VOUT). Nothing else takes charge out of VOUT in regulation, and every load bench hid the drift, because a load of about 2 nA outweighs it. The core now has the leakage sink M125, a copy of that PMOS at the same VSG of zero with twice its width, and the net current into VOUT at 430 mV is -6.8 nA at fast, -1.7 nA with slow NMOS and fast PMOS (sf, 1.2 V, 70 C) where it was +1.5 nA, and -1.2 nA at typical process, 1.2 V and 70 C. A sink of NMOS would not follow the PMOS leakage: with slow NMOS and fast PMOS an NMOS of minimum length leaks 20 times less per micron than the PMOS of F. After the change VOUT falls from 410 mV to 133 mV over the same 100 ms at fast with the stage held parked, With the comparator driving the loop gate and PHI held high, on a scratch copy of the extracted netlist with the sink added by hand and steps of at most 1 us, it stayed between 388.6 and 410 mV while 34 short P1 bursts replaced the sink's charge. That run is not the bench, because with steps of 2 to 10 us, and in some runs at 1 us, the first burst after a long idle or the comparator's flip stopped ngspice with "Timestep too small", so idle_drift keeps the stage parked and the comparator disabled. The efficiency bench at fast read 51.589% before and 51.625% after, and the no-load input current at typical 0.6213 uA both times (``signoff sim`` at one corner each).
