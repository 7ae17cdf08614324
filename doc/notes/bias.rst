Bias
====

The bias cell (cells/bias.sch) is a weak-inversion beta multiplier on an rppd resistor. The reference diode M3 and the device M4, eight such units with its bulk at VSS, carry the same current, so the resistor drop is UT ln 8 and I0 = UT ln 8 / R. With R = 1.16 Mohm this gives 50 nA at typical, which is PTAT over rppd: 0.82 of typical at slow and 1.25 at fast. A PMOS bias unit (4 um wide, 1 um long, 50 nA) closes the loop, and its gate is VBP. Each comparator tail is eight of these units.

The power-stage limiters take two levels from the cell. VLP is the gate of a cascoded replica: one limiter unit (1 um wide, 0.5 um long) in series with one cascode unit (0.3 um wide, 0.25 um long), whose drain is VLP itself. The replica carries IREP = 2 I0 = 0.1 uA, so a limiter of 150 units carries 15 uA at typical. IREP flows on from VLP through R2 (rppd, 1.9 Mohm) to the internal node VLCR and into a cascoded NMOS sink. The cascode gates of the replica sit at VLCR, so the limiter unit works at a VSD of IREP R2 less the cascode's excess VSG. IREP R2 is PTAT and free of the rppd corner, and it holds the limiter VSD between 4 and 5 UT at every corner: 0.10 V at slow and 0.14 V at fast. The limiters in the power stage see the same VSD, because their cascodes are 150 copies of the replica cascode at the same current density. VLC, the output for those cascodes, is VLCR through R4 (rhigh, about 7 Mohm) with 1 pF to VIN, so that the charge the cascode gates take at each switching edge, and the step of a VIN change, reach R2 only weakly. VLP has 4.1 pF to VIN.

The IREP sink cascode M13 has its own gate VCR, made by an I0 / 4 unit into two diodes at the densities of M13 and M3. NC then sits 6 to 10 mV under NB at every corner, so IREP stays between 1.97 and 1.98 I0 at slow, typical and fast, and M13 keeps 0.1 V of VDS at slow, where VLCR is only 0.33 V.

On release of PD the start-up node ST, armed high during power-down, pulls VBP down through a 40 um long device that limits the pull to a few I0, and a four-unit NMOS from NB disarms ST as soon as current flows. On a supply ramp with PD low, a 24 fF MIM from VIN arms ST instead. VLP and VLC must then move 0.3 to 0.55 V with about 5 pF on them, which IREP alone would take tens of microseconds to do, so a timer holds a boost on for about 2 to 4 us after the bias starts. During the boost, 20 limiter units with 20 cascode units join the replica, and 40 sink units pull 20 IREP from VLP through R3 (R2 / 20) into VLB. VLB then equals the final VLC, and transmission gates connect it to VLC and VLCR. Every part of the boost runs at the replica's own current density and drop, so VLP and VLC stay where they are when it ends. The timer is one bias unit charging 600 fF into a NOR with PD (BST, a slow edge), followed by three inverters that give the sharp signals BOOSTB, BOOST and BOOSTD. When the boost ends, BOOST first disconnects the sink's gates from NB and VCR and opens its drain switch, and BOOSTD then pulls the gates to VSS, so that the channel charge of the 40-unit sink lands on neither NB nor VCR.

In power-down (PD high) VBP, VLP and VLC are clamped to VIN, NB, VC and VCR to VSS, and the timer is reset. Minimum-length NMOS switches driven by PDB or BOOST open the cascoded branches, because the wide long-channel NMOS leak several nanoamperes each at 70 C even with their gates at VSS.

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
   * - PD
     - in
     - power-down, high is off, 0 or VIN levels
   * - VBP
     - out
     - gate of the comparator tails, one bias unit carries I0 = 50 nA
   * - VLP
     - out
     - static gate of the power-stage limiters, one limiter unit carries IREP = 0.1 uA
   * - VLC
     - out
     - static gate of the limiter cascodes, about 0.19 V below VLP at typical, high impedance (7 Mohm)

The port order is VIN VSS PD VBP VLP VLC.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Devices
     - Size (width / length)
     - Reason
   * - reference diode M3
     - NMOS 2 / 2 um
     - unit, weak inversion at 50 nA
   * - K device M4
     - NMOS 16 / 2 um, 8 fingers
     - K = 8, bulk at VSS
   * - R1
     - rppd 0.5 um, 110 segments of 20 um
     - 1.16 Mohm
   * - bias units (loop, VC, VCR, timer)
     - PMOS 4 / 1 um, VC and VCR branches 1 / 1 um
     - W/L 4 keeps the tails in weak inversion
   * - cascodes and VC diodes
     - NMOS 4 / 1 um, diodes 1 / 4 um
     - VDS of M4 near that of M3
   * - VCR diodes
     - NMOS 1.4 / 1 um and 0.5 / 2 um
     - NC 10 mV under NB
   * - IREP sink
     - NMOS 4 / 2 um, 2 fingers
     - two units, 0.1 uA
   * - replica limiter unit
     - PMOS 1 / 0.5 um
     - short for a small channel charge, area 0.5 um2 for matching
   * - replica cascode unit
     - PMOS 0.3 / 0.25 um
     - little gate charge, VSG close to that of the limiter unit
   * - R2
     - rppd 0.5 um, 180 segments of 20 um
     - 1.9 Mohm, limiter VSD of 4 to 5 UT
   * - R4
     - rhigh 0.5 um, 120 segments of 20 um
     - about 7 Mohm between VLCR and VLC
   * - VLP and VLC decoupling
     - cap_cmim 52 x 52 um and 26 x 26 um
     - 4.1 pF and 1.0 pF to VIN
   * - start-up pull and limiter
     - NMOS 0.15 / 0.13 um and 0.15 / 40 um
     - a few I0, no path in power-down
   * - boost units
     - PMOS 20 / 0.5 um and 6 / 0.25 um, 20 fingers
     - 20 replica stacks
   * - boost sink
     - NMOS 80 / 2 um, 40 fingers, cascode 84 / 0.75 um
     - 20 IREP, cascode at about the density of M13
   * - R3
     - rppd 0.5 um, 9 segments of 20 um
     - R2 / 20
   * - boost transmission gates
     - NMOS and PMOS 4 / 0.13 um to VLC, 1 / 0.13 um to VLCR
     - no DC current, so their resistance does not matter
   * - timer capacitor
     - cap_cmim 20 x 20 um
     - 600 fF, boost ends after VLP and VLC have slewed at slow
   * - clamps, switches and gates
     - minimum length
     - minimum-length devices leak least here

Results
-------

These figures come from benches/bias.sp on the schematic, run with ``signoff sim signoff/sc_converter.toml bias --corner typical,slow,fast``. The bench loads VBP with two comparator tails (one probed), and VLP and VLC with the two limiters of the power stage, each 150 limiter units and 150 cascode units, whose drains sit at 0.6 VIN. startup_us counts from PD crossing VIN/2 until the probed tail current stays within 10% of its final value and VLP and VLC within 10 mV of their own. ramp_startup_us counts from a 2 us supply ramp reaching 90% of VIN, with PD low.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - startup_us (limit 4 us)
     - 3.25
     - 2.30
     - 2.22
   * - ramp_startup_us
     - 3.29
     - 1.53
     - 2.01
   * - iin_ua, bias with replica (limit 0.25 uA at typical)
     - 0.187
     - 0.233
     - 0.319
   * - itail_na, one tail of 8 units
     - 327
     - 402
     - 501
   * - ilim_ua, one limiter of 150 units
     - 12.24
     - 15.06
     - 18.38
   * - vlp_mv
     - 500
     - 662
     - 941
   * - vlc_mv
     - 331
     - 472
     - 733
   * - pd_na, power-down current
     - 0.01
     - 0.18
     - 7.2

ILIM spreads 0.81 and 1.22 of typical, within 2% of the tail current, because the replica and the limiters now work at the same VSD. VLC relaxes by a few millivolts over some 20 us after the boost, through R4 and its 1 pF, so the final values above are read at 20 us. Two crossings were run outside the sign-off with ``--at vdd=...``: at fast and 0.9 V, startup_us is 2.83 and ramp_startup_us 3.03, and at slow and 1.2 V, startup_us is 2.76 and ramp_startup_us 2.44. No mismatch run was made on the bias. A single replica unit of 0.5 um2 sets a one-sigma ILIM spread of about 9% from the kit's PMOS coefficient (2.2 mV um), against 6.5% for the former 1 um2 unit.

Design failures
---------------

IREP 50% above its target
   The IREP sink sat at the VDS of VLP (0.65 V) and the reference diode at 0.17 V, and weak-inversion NMOS DIBL at 2 um gave 150 nA instead of 100 nA. Both the sink and M4 now have a cascode.

Power-down current of 24 nA at the fast corner
   The cascoded branches of M4 and of the IREP sink still leaked 11 nA and 8 nA at 70 C with their gates at VSS. A minimum-length NMOS switch driven by PDB in series with each branch brings the cell to 4.6 nA (7.2 nA with the boost sink of the cascoded replica).

VLP settling after 4 us
   With the replica alone, 2.6 pF on VLP slews at 0.1 uA, and the small-signal time constant C nUT / IREP is about 1 us. The timed boost now moves VLP at 20 IREP.

VLP 40 to 75 mV below its final value after a sensed pull-down
   A pull-down that stopped when a sense unit outran a reference current reacted about 50 ns late, and its reference was still inflated by the start-up overshoot. It was replaced by the boost at equal current density, which needs no threshold.

Bias current 40 times its final value during start-up
   A minimum-length start-up pull injected several microamperes into the PMOS diode. The 40 um long limiter in series now keeps the overshoot small.

8 uA drawn while the timer crosses the NOR threshold
   The slowly rising timer node held a minimum-length NOR half on at the fast corner. The devices on that input are now 1 um long.

ILIM spread 0.79 to 1.30 of typical
   The replica was a diode at a VSD of VSG while the limiters sat at 0.3 to 0.6 V, and the IREP sink ratio drifted from 1.94 to 2.06 of I0 because NC sat 27 mV under NB at slow and 15 mV above it at fast. The cascoded replica and the VCR gate give 0.81 to 1.22.

Limiter VSD of 27 mV at slow
   With a minimum cascode unit (0.15 / 0.13 um), whose threshold rises at slow, the replica and the limiters sat in triode at slow. The cascode unit is now 0.3 / 0.25 um and R2 has 180 segments, which gives 4 to 5 UT at every corner.

VLC 20 to 40 mV above its final value during the boost
   A short boost sink cascode sat at five times the density of M13, so at fast the sink had no VDS left and carried 4 to 18% less than 20 IREP, and the drop across R3 was too small. The boost cascode is now 84 / 0.75 um with its gate at VCR during the boost.

IREP sink starved for 1 us when the boost ended
   Opening the drain switch of the boost sink dumped the channel charge of its cascode into VCR, which fell from 0.19 V to 0.02 V. The sink gates now leave NB and VCR through switches before BOOSTD pulls them to VSS.

VLP 25 mV low after the boost at fast
   The 40-unit boost sink still carried 86 nA with its gate at VSS, because NB is only 94 mV at fast and 70 C. A drain switch in series now cuts it.

VLC 12 mV off for 5 us at fast and 0.9 V
   Only VLC was driven during the boost, and VLCR followed slowly through R2 and R4. A second transmission gate now drives VLCR from VLB as well.
