Bias
====

The bias cell (cells/bias.sch) is a weak-inversion beta multiplier on an rppd resistor. The reference diode M3 and the device M4, eight such units with its bulk at VSS, carry the same current, so the resistor drop is UT ln 8 and I0 = UT ln 8 / R. With R = 1.16 Mohm this gives 50 nA at typical, which is PTAT over rppd: 0.82 of typical at slow and 1.25 at fast. A PMOS bias unit (4 um wide, 1 um long, 50 nA) closes the loop, and its gate is VBP. Each comparator tail is eight of these units.

The power-stage limiters take two levels from the cell. VLP is the gate of a cascoded replica: a stack of limiter units (1 um wide, 0.5 um long) in series with one cascode unit (0.3 um wide, 0.25 um long), whose drain is VLP itself. The stack is eight devices in series, each of eight unit fingers, so it has the strength of one unit on 64 times its gate area. The replica carries IREP = 2 I0 = 0.1 uA, so a limiter of 150 units carries 15 uA at typical. The stack is about 0.5% stronger than a single unit at every corner, which lowers ILIM by 0.5%, so the IREP sink M12 is 1% wider than two units, which restores it and adds the 0.5% that the drawn core's plate loads take from ION at 2/3 and slow (see the power stage notes). The tables below were run before that last 0.5%, so their limiter currents read 0.5% low. IREP flows on from VLP through R2 (rppd, 1.9 Mohm) to the internal node VLCR and into a cascoded NMOS sink. The cascode gates of the replica sit at VLCR, so the limiter unit works at a VSD of IREP R2 less the cascode's excess VSG. IREP R2 is PTAT and free of the rppd corner, and it holds the limiter VSD between 4 and 5 UT at every corner: 0.10 V at slow and 0.14 V at fast. The limiters in the power stage see the same VSD, because their cascodes are 150 copies of the replica cascode at the same current density. VLC, the output for those cascodes, is VLCR through R4 (rhigh, about 7 Mohm) with 1 pF to VIN, so that the charge the cascode gates take at each switching edge, and the step of a VIN change, reach R2 only weakly. VLP has 4.1 pF to VIN.

The IREP sink cascode M13 has its own gate VCR, made by an I0 / 4 unit into two diodes at the densities of M13 and M3. NC then sits 6 to 10 mV under NB at every corner, so IREP stays between 1.97 and 1.98 I0 at slow, typical and fast, and M13 keeps 0.1 V of VDS at slow, where VLCR is only 0.33 V.

On release of PD the start-up node ST, armed high during power-down, pulls VBP down through a 40 um long device that limits the pull to a few I0, and a four-unit NMOS from NB disarms ST as soon as current flows. On a supply ramp with PD low, a 24 fF MIM from VIN arms ST instead. VLP and VLC must then move 0.3 to 0.55 V with about 5 pF on them, which IREP alone would take tens of microseconds to do, so a timer holds a boost on for about 2 to 4 us after the bias starts. During the boost, 20 limiter units with 20 cascode units join the replica, and 40 sink units pull 20 IREP from VLP through R3 (R2 / 20) into VLB. VLB then equals the final VLC, and transmission gates connect it to VLC and VLCR. Every part of the boost runs at the replica's own current density and drop, so VLP and VLC stay where they are when it ends. The timer is one bias unit charging 600 fF into a NOR with PD (BST, a slow edge), followed by three inverters that give the sharp signals BOOSTB, BOOST and BOOSTD. When the boost ends, BOOST first disconnects the sink's gates from NB and VCR and opens its drain switch, and BOOSTD then pulls the gates to VSS, so that the channel charge of the 40-unit sink lands on neither NB nor VCR.

In power-down (PD high) VBP, VLP and VLC are clamped to VIN, NB, VC and VCR to VSS, and the timer is reset. Minimum-length NMOS switches driven by PDB or BOOST open the cascoded branches, because the wide long-channel NMOS leak several nanoamperes each at 70 C even with their gates at VSS.

The schematic is drawn with wires, VIN at the top and VSS at the bottom, with the core, the start-up, the replica and the boost from left to right. Labels stand on ports and on the nets that cross the sheet: PDB, NB, VCR, VLCR, BOOST, BOOSTB and BOOSTD. ``make schematics`` draws the picture below. xschem writes it as SVG, because it writes PNG only with a display, and rsvg-convert turns that into doc/schematics/bias.png.

.. image:: ../schematics/bias.png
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
     - NMOS 4.02 / 2 um, 2 fingers
     - two units, 0.1 uA, 0.5% wider to offset the replica stack
   * - replica limiter stack (M15, M57 to M63)
     - PMOS 8 / 0.5 um, 8 fingers, 8 in series
     - the strength of one limiter unit on 32 um2, for ILIM matching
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
     - cap_cmim, four units of 26 x 26 um (C1, C8, C9, C10) and one of 26 x 26 um (C7)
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

These figures come from benches/bias.sp on the schematic with the stacked replica, run with ``signoff sim signoff/sc_converter.toml bias --corner typical,slow,fast``. The bench loads VBP with two comparator tails (one probed), and VLP and VLC with the two limiters of the power stage, each 150 limiter units and 150 cascode units, whose drains sit at 0.6 VIN. startup_us counts from PD crossing VIN/2 until the probed tail current stays within 10% of its final value and VLP and VLC within 10 mV of their own. ramp_startup_us counts from a 2 us supply ramp reaching 90% of VIN, with PD low. A bias that has not settled by the end of the run, or whose tail current ends under 40 nA (a tenth of its typical value), has not started within the run, and measure/bias.py then prints the run's length after the start as its figure, which is a lower bound and above the 4 us limit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - startup_us (limit 4 us)
     - 3.28
     - 2.22
     - 2.10
   * - ramp_startup_us
     - 3.33
     - 1.56
     - 2.04
   * - iin_ua, bias with replica (limit 0.25 uA at typical)
     - 0.187
     - 0.233
     - 0.320
   * - itail_na, one tail of 8 units
     - 327
     - 402
     - 501
   * - ilim_ua, one limiter of 150 units
     - 12.25
     - 15.07
     - 18.35
   * - vlp_mv
     - 500
     - 662
     - 941
   * - vlc_mv
     - 330
     - 471
     - 732
   * - pd_na, power-down current
     - 0.07
     - 0.18
     - 7.2

ILIM spreads 0.81 and 1.22 of typical, within 2% of the tail current, because the replica and the limiters now work at the same VSD. VLC relaxes by a few millivolts over some 20 us after the boost, through R4 and its 1 pF, so the final values above are read at 20 us. Two crossings were run outside the sign-off with ``--at vdd=...``: at fast and 0.9 V, startup_us is 2.86 and ramp_startup_us 3.06, and at slow and 1.2 V, startup_us is 2.70 and ramp_startup_us 2.37.

The rows that ILIM and the bias current feed were run again with this cell, on the schematic: the core bench with ``signoff sim signoff/sc_converter.toml core --corner typical,slow,fast``, and pd_current at fast and iq at typical in the same way. ION moved by at most 0.3% from the former cell (README figures of commit 5ac92b0).

.. list-table:: Rows fed by the bias, schematic
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
     - Limit
   * - core.ion_half_ua (uA)
     - 19.71
     - 30.02
     - 37.25
     - at most 40
   * - core.ion_twothirds_ua (uA)
     - 18.25
     - 23.12
     - 28.60
     - at least 18, at most 40
   * - core.ion_half_1v0_ua (uA)
     - 25.89
     - 30.14
     - 32.60
     - at least 12
   * - core.ion_half_1v2_ua (uA)
     - 28.00
     - 33.57
     - 39.27
     - at most 40
   * - core.ion_twothirds_1v2_ua (uA)
     - 20.16
     - 24.52
     - 29.16
     - at most 40
   * - pd_current.iin_na, at 1.2 V (nA)
     -
     -
     - 109.1
     - at most 500
   * - iq.iin_ua, at 1.0 V (uA)
     -
     - 0.758
     -
     - at most 1.2

Matching
--------

The row ilim_mismatch holds the sigma over the mean of ILIM to at most 0.03 (3%) over 20 fixed-seed mismatch samples at the typical corner. Its bench, benches/ilim.sp, is the bias cell with the two comparator tails on VBP and one limiter stack of the core (150 limiter units under VLP, 150 cascode units under VLC) whose drain is held at 0.6 V, and measure/ilim.py prints the limiter current averaged from 10 to 12 us as ilim.ilim_ua. The sign-off takes the sigma of the samples and divides it by their mean, so the bound is written as the fraction 0.03 and the row has no unit. Run it with ``signoff sim signoff/sc_converter.toml ilim --corner typical``. Sample N runs with seed N.

.. list-table:: ILIM over 20 samples at typical, schematic
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Design
     - Mean (uA)
     - Lowest (uA)
     - Highest (uA)
     - Sigma / mean
   * - one replica unit (commit 253d3f9)
     - 15.6
     - 11.20 (seed 3)
     - 21.55 (seed 6)
     - 15.5%
   * - replica stack of 64 units (this cell)
     - 15.50
     - 12.24 (seed 3)
     - 20.54 (seed 6)
     - 12.8%

The row is missed. Most of the spread does not come from the replica but from the beta multiplier that sets I0. Each share below was found by keeping the kit's mismatch on one group of devices and switching it off on all others (mm_ok = 0), over 12 seeds at typical on the former cell. The runs used the sign-off's own decks and the kit's mismatch sections, started with ngspice directly, and gave the same ILIM as the sign-off for the same seed.

.. list-table:: Shares of the ILIM spread, one replica unit, 12 samples at typical, schematic
   :header-rows: 1
   :widths: 50 20 30

   * - Devices with mismatch
     - Sigma / mean
     - Path
   * - reference diode M3 (4 um2)
     - 6.7%
     - I0 through R1, and the mirror to M12
   * - replica M15 (0.5 um2)
     - 6.0%
     - VLP
   * - bias mirror M7 and M8 (4 um2 each)
     - 5.7%
     - ratio of the two multiplier branches
   * - IREP sink M12 (8 um2)
     - 3.9%
     - mirror from M3
   * - K device M4 (32 um2)
     - 1.3%
     - I0 through R1
   * - limiter and cascode of the bench
     - 0.5%
     -
   * - VCR branch, R2 and M14
     - 0.5%
     -
   * - replica cascode M38
     - 0.3%
     -
   * - M5, M13 and R1
     - 0.2% each or less
     -

All of these work in weak or moderate inversion, where a current moves by 2 to 4% for each millivolt of threshold, so every device of the path from R1 to VLP needs about 15 times its present area to bring the row under 3%. The replica alone can grow at no cost, because VLP already carries 4.1 pF. M3, M4, M7 and M8 cannot, because they set how fast the bias starts (attempts 1 to 3 below). A stack of NMOS units also does not mirror a single unit, because NMOS DIBL at 2 um is strong and differs between the two. A 2 by 4 stack for M12 alone moved ILIM by -5.8%, -3.7% and -1.7% at slow, typical and fast, which the corner window of ION cannot take. The PMOS replica stack moved it by -0.5% at every corner.

Attempts
~~~~~~~~

The attempts below were run outside the sign-off on netlists of the bias edited by a script, with ngspice and the kit's mismatch sections, 20 seeds at typical, and bias.sp at slow for the start-up. A stack is written as series by parallel: 4 by 4 is four devices in series, each of four unit fingers, with the strength of one unit.

.. list-table:: Attempts at the ILIM row, schematic
   :header-rows: 1
   :widths: 45 20 35

   * - Sizes
     - Sigma / mean
     - Start-up at slow (limit 4 us)
   * - 1: replica 6 by 6, M3 6 by 6, M4 2 by 16, M12 4 by 8, M7 and M8 4 by 4
     - 3.5%
     - fails, VLP still 0.58 V against 0.50 V at 20 us
   * - 2: replica 6 by 6, M3 3 by 3, M12 2 by 4, M7 and M8 3 by 3
     - 5.3%
     - 6.81 us
   * - 3: replica 6 by 6, M3 2 by 2, M12 2 by 4, M7 and M8 2 by 2
     - 7.5%
     - 4.18 us
   * - 4: replica, its cascode and the sink three times wider, IREP 0.3 uA, R2 / 3
     - 13.9%
     - 3.23 us, with 0.16 uA more from VIN
   * - chosen: replica 8 by 8, M12 0.5% wider
     - 12.8% (sign-off run)
     - 3.28 us

Attempt 4 keeps every density exact but spends current on the part of the spread that matters least, and at the fast corner its 0.2 uA more would take the efficiency of 53.6% to about 51% by proportion (an estimate, the efficiency bench was not run on it), so it was not kept. The chosen cell takes the replica out of the spread at no cost in current, start-up or corner window. Meeting 3% needs a larger I0, so that a multiplier of about 15 times the area still starts within 4 us, and the comparator tails scaled down to keep their current. That is a change of the bias plan and is left open.

Extreme samples
~~~~~~~~~~~~~~~

The two samples of the chosen cell with the lowest and the highest ILIM in the sign-off run above (seed 3 and seed 6) were run once each through a whole-circuit bench, outside the sign-off and on the schematic.

.. list-table:: Whole-circuit runs of the extreme samples, schematic
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - ILIM of the sample
     - Result
     - Limit
   * - wake_up at slow, seed 3
     - 12.24 uA at typical, 9.97 uA at slow
     - settle_us 35.8
     - at most 30 us
   * - load_step at fast and 1.0 V, seed 6
     - 20.54 uA at typical, 22.72 uA at fast and 1.0 V
     - vout_min 0.3838 V, vout_max 0.4128 V
     - 0.37 to 0.43 V

The wake-up misses its limit with the low sample, which is the case that the matching row exists for. The load step holds with the high sample.

``signoff sim`` cannot pick one sample of a whole-circuit bench, because ``--samples`` acts only on rows that have samples, so these runs were made as follows. The deck that ``signoff sim`` writes for the bench and corner (run.sp, with its cells.spice) was copied, its kit sections were changed to their _mismatch variants, the seed was set, and the load instance was moved after the converter, so that the bias cell is the first instance that draws mismatch, as it is in ilim.sp. ngspice draws in netlist order, so the bias then gets the same draws as in the ilim bench. The delvto of M3, M7, M8, M12 and M15 printed by both runs agreed, and the mean VLP of the whole-circuit run (507 mV at slow, 731 mV at fast) agreed within 1 mV with the ilim bench run at the same corner and seed (506 and 732 mV). The ILIM of a sample at slow and at fast is from that ilim bench run. The other blocks of the converter carry draws of the same seed too, so each run is a sample of the whole circuit. The decks were run with ngspice on one thread and measured with the bench's own post script.

Layout
------

layout/bias.tcl draws the cell in Magic, and ``make build/layout/bias.gds`` (part of ``make layout``) runs it. Every device comes from the kit's Magic generators (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim), and every wire is placed by the script. The cell is checked and extracted as a listed cell of signoff/power_core.toml, which simulates Magic's extraction of it on the core bench.

C1 was one 52 by 52 um MIM, but Magic's cap_cmim generator draws units of at most 30 by 30 um, so the schematic now has four units of 26 by 26 um (C1, C8, C9 and C10), with the same 2,704 um2 and 4.1 pF. The estimated wire loads C4 (20 fF on VBP), C5 (30 fF on VLP) and C6 (30 fF on VLC) were removed from the schematic. They stood for the routes to the comparators and the power stage, which lie outside this cell, so those routes carry no estimate until the top level is drawn.

Floorplan
~~~~~~~~~

The cell is 332.5 by 171.4 um (56,994 um2 in the sign-off's area figure). From the bottom it holds: the resistor row (R1, R3 and R2), a channel for the resistor ends, the NMOS channel, the NMOS row, the gate channel, the PMOS row, the PMOS channel, and a row with the MIM units and R4. The NMOS hang from a common top edge and the PMOS stand on a common bottom edge, so every gate contact faces the gate channel. Each source and drain stripe drops on Metal2 to a Metal3 track of its net in the channel next to its row, each gate rises on Metal2 to its own half of the gate channel (NMOS below, PMOS above), and a Metal4 riser joins a net's tracks in different channels. A riser stands where its net needs the least track. The MIM units reach the PMOS channel on 1 um Metal4 drops, the top plate through a TopMetal1 tab and a TopVia1 landing. The substrate is tied to VSS under the NMOS row, and the one n-well is tied to VIN above the PMOS row.

Tracks sit at a pitch of 1.2 um. The empty slot between two tracks holds a VSS shield wherever one of them carries a net that swings (PD, PDB, BST, NX, BOOST, BOOSTB, BOOSTD, VLB, NBB and VCB), and the shields are joined by a Metal4 column at the left edge. The quiet bias nets have no shield between them, because a shield adds to their load.

Every port is labelled on its Metal3 track at the left edge:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Port
     - Track
     - Pins
   * - VIN
     - PMOS channel
     - PMOS sources, n-well tie, MIM bottom plates
   * - VSS
     - NMOS channel
     - NMOS sources, substrate tie, shields
   * - PD
     - gate channel, NMOS half
     - power-down inverter and clamps
   * - VBP
     - gate channel, PMOS half
     - bias unit gates
   * - VLP
     - gate channel, PMOS half
     - replica gates
   * - VLC
     - PMOS channel
     - C7, R4, the boost transmission gate

Matched devices
~~~~~~~~~~~~~~~

The devices that must match sit side by side in one orientation, and the schematic has no dummies. The NB mirror family (M23, M3, M12 and M4) is one group in the NMOS row, followed by the cascodes M5 and M13. The bias units M25, M7, M8, M9 and M43 are one group in the PMOS row, above M3. The replica stack M15 and M57 to M63 is eight equal devices in a row, followed by the 20 boost units M33 and the cascodes M38 and M39. The 40-unit boost sink M35 sits at the right end of the NMOS row, away from the mirror family. Its ratio to M3 sets VLB only while the boost runs.

Resistors
~~~~~~~~~

R1, R2, R3 and R4 are snakes of 0.5 um wide segments at the generator's pitch of 0.98 um, with the schematic's number of segments (b + 1). The sign-off takes Magic's centre line less 0.46 um for each bend as the model's length, so segments of 20 um would extract 3.3% low and raise I0 by as much. The segments are therefore 20.69 um long (20.62 um in R3), and the extraction gives the schematic's l of 20 um within 0.2%. Magic writes the resistors without EXTBlock (111/0), and rhigh without the nSD (7/0) that must equal its pSD, so layout/bias.tcl adds both to the resistor cells of the GDS with KLayout after Magic has written it.

Checks
~~~~~~

Run ``make build/layout/bias.gds`` and then ``make extracted`` and ``signoff run signoff/power_core.toml --only drc,lvs,pex -j 1``. On the cell of this section the run gave:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - PASS, no errors in the kit's KLayout deck
   * - lvs
     - PASS, the extraction matches the schematic
   * - pex
     - PASS, 2,185 fF of wiring capacitance (bias.wiring_fF)

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias bench (benches/bias.sp) was run outside the sign-off, with ngspice on one thread and the kit's corner sections, once on the schematic netlist and once on the extraction that the pex check writes (build/signoff/power_core/netlists/bias.spice), and measured with measure/bias.py. The schematic run uses the schematic of this version, without C4 to C6, so its figures differ slightly from those in Results.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - Slow, schematic
     - Slow, drawn
     - Typical, schematic
     - Typical, drawn
     - Fast, schematic
     - Fast, drawn
   * - startup_us (limit 4 us)
     - 3.27
     - 4.18
     - 2.01
     - 2.56
     - 2.05
     - 3.08
   * - ramp_startup_us
     - 3.44
     - 4.17
     - 1.71
     - 1.74
     - 3.05
     - 1.58
   * - itail_na
     - 327.3
     - 327.4
     - 402.2
     - 402.2
     - 501.2
     - 501.1
   * - ilim_ua
     - 12.25
     - 12.16
     - 15.07
     - 15.09
     - 18.35
     - 18.36
   * - vlp_mv
     - 500.2
     - 500.3
     - 661.7
     - 661.6
     - 941.5
     - 941.5
   * - vlc_mv
     - 330.4
     - 335.1
     - 471.2
     - 470.5
     - 731.7
     - 731.6
   * - pd_na
     - 0.011
     - 0.011
     - 0.18
     - 0.18
     - 7.2
     - 7.1

The levels and currents of the drawn cell agree with the schematic within 1% (VLC within 6 mV at slow, where it still relaxes at 20 us). Start-up is slower, and at slow it misses the 4 us limit. With every wiring capacitor taken out of the extraction, startup_us is 3.29 us at slow and 1.88 us at fast, so the difference is the wiring load. At fast, taking out only the 13 fF on ST gives 1.94 us. At slow, taking out only the 50 fF on VCR and VCB gives 3.49 us, because VCR charges the gate of the boost cascode M36 with I0 / 4 and the boost sink is starved until it has. At fast, the start-up hangs on the load of ST, which sets how long the start-up pull runs and how far the bias current overshoots, and the boost sink mirrors that overshoot into VLB and VLC. The VCR branch now carries I0 / 2 instead of I0 / 4: M43, M44 and M45 each have two fingers of their former size, so VCR keeps its level and the boost cascode gate charges twice as fast. With M12 a further 0.5% wider (1.5% over two units), ``signoff sim`` of the bias bench on the drawn cell gives these figures, and signoff/sc_converter.toml now simulates the drawn cell as Magic extracts it in every bench.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Drawn cell, VCR at I0 / 2
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - startup_us
     - 3.06
     - 2.53
     - 2.67
   * - ramp_startup_us
     - 3.26
     - 1.57
     - 1.65
   * - iin_ua
     - 0.199
     - 0.249
     - 0.341
   * - ilim_ua
     - 12.38
     - 15.14
     - 18.48

The typical and fast figures were run before M12 was widened by the last 0.5%, so their ilim_ua reads about 0.5% low. The extra branch current costs 11 nA from VIN at slow.

Design failures
---------------

Planted start-up fault caught with no figure
   With the start-up pull cut (tests/faults/bias_start_up_cut.patch) the bias did not start at typical or slow, and measure/bias.py raised an error instead of printing startup_us, so the sign-off's fault check found no item of bias_start_up that went from pass to fail. A tail current of 13 pA at slow had also counted as settled. A bias that has not settled by the end of the run, or whose tail ends under 40 nA, now reads as the run's length after the start, a lower bound. The planted fault then reads 18.0 us at typical and slow and 5.17 us at fast (``signoff sim`` on a patched copy, schematic).

Planted start-up fault would have simulated the clean extraction
   Once the converter simulated the bias from its folded extraction (build/extracted/bias_folded.spice, ``make extracted``), the fault's build, ``make netlists layout``, redrew the patched layout but left the folded netlist of the clean cell in place. Its build is now ``make netlists layout extracted``. On a patched copy built that way, ``signoff sim signoff/sc_converter.toml bias --corner typical`` gave startup_us 17.995 against 4, so bias_start_up fails; the sign-off runs of commits e8cbacc and 6d51b33 caught all four faults.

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

ILIM spread of 15.5% under mismatch
   Over 20 seeds at typical, one replica unit of 0.5 um2 gave ILIM from 11.2 to 21.6 uA. The beta multiplier (M3, M7, M8, M4) and the IREP sink set as much of it as the replica. The replica is now a stack of 64 units, which gives 12.8%. The rest is open (see Matching).

Start-up beyond 4 us with a larger multiplier
   With M3 as a 6 by 6 stack, M4 as 2 by 16, M12 as 4 by 8 and M7 and M8 as 4 by 4, NB rose about 1 us later at the slow corner. The boost timer, which starts with the VBP pull, ended before the boost sink conducted, and VLP was still about 75 mV high at 20 us. A start-up pull limiter of 10 or 4 um instead of 40 um raised NB within 0.5 us, but it pulled VBP so low that the timer ended the boost by 1 us after the release. Smaller stacks (attempts 2 and 3) started, but the stacked NMOS no longer mirrored the single-unit boost sink, so the boost left VLC 10 to 12 mV off its final value and VLC took 6.81 and 4.18 us to settle through R4. The multiplier keeps its sizes.

Wake-up of 35.8 us at slow with a low ILIM sample
   The sample of seed 3 has ILIM 19% below nominal at slow, so ION at 2/3 falls in proportion to about 15 uA against the 18 uA that the wake-up budget needs, and Vout settles after 35.8 us. It stays open until the matching row is met.

Resistors open at their last contact
   Magic's snake generator leaves the poly between the last contact and the body undrawn, so LVS found no rppd or rhigh in the layout, and the KLayout deck reported the last head (Rppd.a, Rppd.b, Rppd.c, Rhi.d). layout/bias.tcl paints that piece of poly into each resistor cell before placing it.

Metal1 spacing at the long narrow gates
   M21 (0.15 / 40 um) and M29 (0.15 / 1 um) got a joined gate contact along the whole gate, 0.12 um from the stripes' contacts (M1.b). These two are drawn with a separate gate contact at half the gate length.

Resistors 3.3% low in the extraction
   Magic's centre line counts 0.48 um for each bend, and the sign-off turns that into the model's length, so segments of 20 um extracted as 19.31 um and raised ILIM and the tail current by 3.5%. The segments are now 20.69 um long (see Resistors).

Timer and boost upset by the tracks
   In the first drawing every track ran at a pitch of 0.6 um to risers at the left edge, so BST coupled 116 fF into CT, BOOST 42 fF into VLC and VLB 64 fF into VLC. On the bias bench at typical VLP slewed about 1 us late and VLC was 35 mV off its final value at 20 us. The tracks now sit at 1.2 um with shields next to the swinging nets, the risers stand beside their pins, and the coupling from a swinging net into CT, ST, NB or VCR is at most 4.4 fF. VLC and VLCR keep 18 fF and 15 fF to VLB, which the boost joins to them through transmission gates.

Start-up slowed by the wiring load
   With shields on both sides of every track, the nets with the weakest drive carried several times their device load: ST 174 fF against the 24 fF of C2 that arms it on a supply ramp, and VCR and VCB 129 fF together, which slowed the rise of the boost cascode gate by a third at slow. At typical VLC was still moving at 20 us. The start-up and timer devices now sit under C2 and C3, the devices of each slow bias node sit together, the drains of M23 reach ST in the gate channel, and quiet bias nets have no shields. ST, VCR and VCB now carry 13, 22 and 28 fF. Start-up at slow was still 4.2 us against 4 us, and the VCR branch at I0 / 2 brings it to 3.06 us (see Extracted against schematic).
