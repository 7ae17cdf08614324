Power core
==========

The power core (cells/power_core.sch) holds the nine switches A to I of the stage, their nine drivers, the two 100 pF flying capacitors CF1 and CF2 and the output discharge. The controller chooses the ratio by the enable lines, and a switch X is closed when (P1 and EN1X) or (P2 and EN2X). The phase table of each ratio is in the architecture and is not repeated here.

Switches A and B charge the top plates T1 and T2 from VIN. Each is a PMOS limiter of 150 units of the bias replica (sg13_lv_pmos, 1 um wide and 0.5 um long), whose gate stays at VLP in every phase, then a PMOS cascode of 150 units of the replica cascode (0.3 um wide and 0.25 um long), whose gate stays at VLC, then a PMOS switch driven between 0 and VIN. The cascode holds the limiter drain (la, lb) about 0.12 V below VIN while the switch is closed, at the VSD of the replica, so the limiter carries 150 times the replica current whatever the top plate does. Nothing sits in parallel with a limiter. C to G are transmission gates, and H and I are NMOS switches to ground. The bottom plates B1 and B2 are the Metal5 plates of the MIM units.

Each driver is an AOI22 of P1, EN1X, P2 and EN2X. Its output is low while the switch must be closed, and two inverters follow it. The first drives the switch NMOS (closeX) and the second the switch PMOS (openX). H and I have no PMOS and keep only the first inverter.

Two NMOS discharge VOUT, one gated by PD and one by DISCH. Either one alone takes 660 pF from 0.43 V to 20 mV in 2 us at the slow corner.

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

The schematic carries estimated loads of the kit's cparasitic: 0.6 pF on each bottom plate for the Metal5 plate over substrate (7.1 aF/um2 over about 72000 um2 and its edge), 50 fF on each top plate and 100 fF on VOUT for wiring.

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

benches/core.sp runs the nonoverlap generator and the power core with the bias cell making VLP and VLC. PHI is a 2.6 MHz square through 1 kohm, RUN and CMP are held high through 10 kohm, and the enables come from bench sources through transistor copies of two kit inv_1 on a logic supply that follows VIN. The whole-circuit benches now stand for each controller output cell with one inv_1, driven with the complement of its bit; in both, the enable lines are driven by the same last stage, and the core bench was not changed to match. A bench source holds VOUT at 400 mV. The bench releases PD at 0.1 us, then steps through six settings and marks a window of at least three whole cycles in each. measure/core.py prints the mean current into VOUT over whole P1-to-P1 cycles in each window. Run it with ``signoff sim signoff/sc_converter.toml core --corner typical``. With steps of at most 2 ns, one corner took 4.5 CPU minutes at typical in a ``signoff sim`` run.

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
