Bias
====

The bias cell (cells/bias.sch) gives the power-stage limiters and the comparator tails one gate level, VLP, and the limiter cascodes a second, VLC. A limiter unit is a PMOS 1 um wide and 0.5 um long. The current of one unit under VLP is set by a threshold-over-resistor reference and does not follow the corner: IREP = 0.1 uA, so a limiter of 150 units carries 15 uA and a comparator tail of three units 0.3 uA at every corner.

A weak-inversion beta multiplier on an rppd resistor gives I0 = UT ln 8 / R1 = 25 nA (R1 = 2.3 Mohm), PTAT over rppd. Its PMOS bias units (4 um wide, 1 um long) gate from the internal node VBM. Two of them drive 2 I0 into node Y, which a long NMOS MD (0.3 / 40 um, moderate inversion) holds at the level where MD's gate, node X, carries that current. The follower MF (0.5 / 1 um) takes its gate from Y and its source is X, so X settles at the VGS of MD, and R5 (rppd, 3.6 Mohm) from X to VSS draws I_R = VGS / R5. MF's drain is VLP itself. I_R therefore flows from VIN through the limiter replica, a stack of eight devices in series of eight limiter units each, with the strength of one unit on 32 um2, and through the replica's cascode unit into VLP. No mirror stands between the resistor and the replica. The VGS of MD falls with temperature and with a fast process, and rppd does the same, so I_R stays within 1% of 0.1 uA over the three corners. The X-Y loop has 0.15 pF on Y (C11), which gave about 65 degrees of phase margin and 16 dB of gain margin at a unity-gain frequency of 330 kHz in an ac run of the schematic outside CI. No row of the sign-off judges that loop's stability yet, and it stands in signoff/pending.

The cascode level comes from a second, half-strength replica in its own branch (VLPM): eight in series of four units at 2 I0, the limiters' current density, with its cascode unit on VLCR. Its current flows on through R2 (rppd, 3.8 Mohm) to VLCR and into a cascoded NMOS sink of two NB units. The limiter unit then works at a VSD of 2 I0 R2 less the cascode's excess VSG, which is PTAT and holds the limiters out of triode at every corner, 0.10 V at slow and 0.14 V at fast. The limiters in the power stage see the same VSD, because their cascodes are 150 copies of the replica cascode at the same current density. VLC is VLCR through R4 (rhigh, about 7 Mohm) with 1 pF to VIN, so the charge that the cascode gates take at each switching edge reaches R2 only weakly. VLP carries 4.1 pF to VIN. The sink cascode M13 has its own gate VCR, made by I0 / 2 into two diodes at the densities of M13 and M3, which keeps the sink at 1.97 to 1.98 I0.

On release of PD the start-up node ST, armed high during power-down, pulls VBM down through a 40 um long device that limits the pull to a few I0, and a four-unit NMOS from NB disarms ST as soon as current flows. On a supply ramp with PD low, a 24 fF MIM from VIN arms ST instead. VLP, VLPM and VLC must then move 0.3 to 0.55 V with about 5 pF on them, which 0.1 uA alone would take tens of microseconds to do, so a timer holds a boost on for about 2 us after VLP has settled. During the boost, 19 limiter units with their cascodes feed node NUCP, and a follower of 20 MF units (MFB), whose gate is Y and whose source XB has its own R6 (R5 / 19.2), draws 19.2 I_R from NUCP. One switch (M80) joins NUCP to VLP, so VLP is pulled at about 20 times I_R with the replica's own density, and when the boost ends M80 removes the boost units and MFB from VLP at the same instant. The cascode branch gets 10 more limiter units, and 39 sink units pull about 20 times its current from VLPM through R3 (R2 / 20) into VLB, which then equals the final VLCR. Transmission gates connect VLB to VLC and VLCR. The timer is one limiter unit on VLP charging 0.73 pF into a NOR with PD (BST), followed by three inverters that give BOOSTB, BOOST and BOOSTD. When the boost ends, BOOSTB opens M80 and the switch of the cascode branch's boost units, BOOST opens the switches in the gate path of MFB, at the foot of R6 and in the drain of the boost sink, and BOOSTD then pulls the gates of MFB and of the sink to VSS, so that their channel charge lands on neither Y, NB nor VCR.

In power-down (PD high) VBM, VLPM, VLP and VLC are clamped to VIN, NB, Y, VC and VCR to VSS, and the timer is reset. X then falls to VSS through R5. Minimum-length NMOS switches driven by PDB or BOOST open the cascoded branches, because the wide long-channel NMOS leak several nanoamperes each at 70 C even with their gates at VSS.

The schematic is drawn with wires, VIN at the top and VSS at the bottom, with the multiplier, the start-up, the cascode branch, the boost of the cascode branch, the reference with its replica and the boost of VLP from left to right. Labels stand on ports and on the nets that cross the sheet. ``make schematics`` draws doc/schematics/bias.png: xschem writes it as SVG, because it writes PNG only with a display, and rsvg-convert turns that into PNG.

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
   * - VLP
     - out
     - static gate of the power-stage limiters and the comparator tails, one limiter unit (PMOS 1 / 0.5 um) carries IREP = 0.1 uA at every corner
   * - VLC
     - out
     - static gate of the limiter cascodes, about 0.19 V below VLP at typical, high impedance (7 Mohm)

The port order is VIN VSS PD VLP VLC.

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
     - unit, weak inversion at 25 nA
   * - K device M4
     - NMOS 16 / 2 um, 8 fingers
     - K = 8, bulk at VSS
   * - R1
     - rppd 0.5 um, 220 segments of 20 um
     - 2.3 Mohm, I0 = 25 nA
   * - bias units (loop, VC, VCR)
     - PMOS 4 / 1 um, VC branch 1 / 1 um, VCR branch 2 / 1 um in 2 fingers
     - W/L 4 keeps the multiplier in weak inversion
   * - MD's current source M64
     - PMOS 8 / 1 um, 2 fingers
     - two bias units, 2 I0 = 50 nA, PTAT
   * - MD (M65)
     - NMOS 0.3 / 40 um
     - moderate inversion at 2 I0, so its VGS falls over the corners as rppd does
   * - MF (M66)
     - NMOS 0.5 / 1 um
     - follower at 0.1 uA, about 0.1 V of VDS left at slow and 0.9 V
   * - R5
     - rppd 0.5 um, 346 segments of 20 um
     - 3.6 Mohm, I_R = VGS / R5 = 0.1 uA
   * - C11 on Y
     - cap_cmim 10 x 10 um
     - 0.15 pF, phase margin of the X-Y loop about 65 degrees
   * - limiter replica M68 to M75
     - PMOS 8 / 0.5 um, 8 fingers, 8 in series
     - the strength of one limiter unit on 32 um2, for ILIM matching
   * - replica cascode units M76 and M38
     - PMOS 0.3 / 0.25 um
     - little gate charge, VSG close to that of the limiter unit
   * - cascode branch M15, M57 to M63
     - PMOS 4 / 0.5 um, 4 fingers, 8 in series
     - half a replica at 2 I0, the limiters' current density
   * - R2
     - rppd 0.5 um, 360 segments of 20 um
     - 3.8 Mohm, limiter VSD of 4 to 5 UT
   * - sink M12
     - NMOS 4.06 / 2 um, 2 fingers
     - two NB units, 2 I0, 1.5% wide for DIBL against M3
   * - R4
     - rhigh 0.5 um, 120 segments of 20 um
     - about 7 Mohm between VLCR and VLC
   * - VLP, VLPM and VLC decoupling
     - cap_cmim, four units of 26 x 26 um (C8, C9, C10, C12), one of 14 x 14 um (C1) and one of 26 x 26 um (C7)
     - 4.1 pF, 0.3 pF and 1.0 pF to VIN
   * - start-up pull and limiter
     - NMOS 0.15 / 0.13 um and 0.15 / 40 um
     - a few I0, no path in power-down
   * - boost of VLP
     - PMOS 20 / 0.5 um and 6 / 0.25 um, 20 fingers; MFB NMOS 10 / 1 um, 20 fingers
     - 20 replicas and 20 followers
   * - R6
     - rppd 0.5 um, 18 segments of 20 um
     - R5 / 19, with R5 in parallel 20 I_R
   * - boost of VLPM
     - PMOS 10 / 0.5 um and 3 / 0.25 um, 10 fingers
     - 10 units beside the half-strength replica
   * - boost sink
     - NMOS 80 / 2 um, 40 fingers, cascode 84 / 0.75 um
     - 20 times the branch current, cascode at about the density of M13
   * - R3
     - rppd 0.5 um, 18 segments of 20 um
     - R2 / 20
   * - boost transmission gates and switches
     - NMOS and PMOS 4 / 0.13 um to VLC, 1 / 0.13 um to VLCR, 2 / 0.13 um from VLPM to VLP
     - no DC current, so their resistance does not matter
   * - timer
     - limiter unit on VLP, cap_cmim 22 x 22 um
     - 0.73 pF at 0.1 uA, the boost ends about 2 us after VLP has settled at every corner
   * - clamps, switches and gates
     - minimum length
     - minimum-length devices leak least here

Results
-------

These figures come from benches/bias.sp, run with ``signoff sim signoff/sc_converter.toml bias --corner slow,typical,fast`` on commit aad8bc2, once with the cell as Magic extracts it (the sign-off's netlist) and once on the schematic. The bench loads VLP with the two comparator tails (three limiter units each, one probed), and VLP and VLC with the two limiters of the power stage, each 150 limiter units and 150 cascode units, whose drains sit at 0.6 VIN. startup_us counts from PD crossing VIN/2 until the probed tail current stays within 10% of its final value and VLP and VLC within 10 mV of their own. ramp_startup_us counts from a 2 us supply ramp reaching 90% of VIN, with PD low. A bias that has not settled by the end of the run, or whose tail current ends under 40 nA, has not started within the run, and measure/bias.py then prints the run's length after the start as its figure, which is a lower bound and above the 4 us limit.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - Slow, extracted
     - Slow, schematic
     - Typical, extracted
     - Typical, schematic
     - Fast, extracted
     - Fast, schematic
   * - startup_us (limit 4 us)
     - 2.59
     - 2.25
     - 2.92
     - 2.19
     - 3.19
     - 2.57
   * - ramp_startup_us
     - 2.32
     - 2.24
     - 1.88
     - 2.05
     - 2.48
     - 0.66
   * - iin_ua, whole cell
     - 0.238
     - 0.238
     - 0.273
     - 0.273
     - 0.340
     - 0.341
   * - itail_na, one tail of three units
     - 321.4
     - 321.6
     - 317.2
     - 317.3
     - 310.0
     - 310.0
   * - ilim_ua, one limiter of 150 units
     - 14.76
     - 14.74
     - 14.94
     - 14.92
     - 14.78
     - 14.77
   * - vlp_mv
     - 493.3
     - 493.3
     - 662.0
     - 662.0
     - 951.1
     - 951.1
   * - vlc_mv
     - 331.9
     - 333.4
     - 472.5
     - 475.0
     - 738.8
     - 740.8
   * - pd_na, power-down current
     - 0.57
     - 0.24
     - 0.33
     - 0.34
     - 11.4
     - 11.5

ILIM and the tail current stay within 1.2% over the three corners, where the former PTAT cell spread 0.81 to 1.22 of typical. The cell draws 24 nA more than the former one at typical and the same at fast, because I_R is flat while the multiplier's 6.75 I0 follow absolute temperature. The two comparator tails draw 0.17 uA less at typical and 0.38 uA less at fast, so the converter's overhead falls (integration notes, Current from VIN). VLC relaxes by a few millivolts over some 20 us after the boost, through R4 and its 1 pF, so the final values above are read at 20 us.

Start-up at the extracted slow corner is set by the timer: VLP reaches its level about 1.5 us after the release, and the timer, whose current flows only once VLP is down, then holds the boost for about 2.8 us more. At fast, VLC is the last to settle, within 10 mV of its final value about 3.2 us after the release.

The power stage bench (benches/core.sp) on the extracted core and bias gave the ION rows below, with ``signoff sim signoff/sc_converter.toml core --corner typical,slow,fast`` on commit ba03529. ION no longer follows the corner, so ION at 2/3, slow and 0.9 V is 21.7 uA (at least 19.8 uA at three sigma in the plan) and ION at 1/2 and 1.2 V is at most 30.9 uA (at most 36.7 uA).

.. list-table:: Rows fed by the bias, extracted core and bias
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
     - Limit
   * - core.ion_half_ua (uA)
     - 21.88
     - 29.18
     - 29.84
     - at most 40
   * - core.ion_twothirds_ua (uA)
     - 21.73
     - 22.61
     - 22.80
     - at least 18, at most 40
   * - core.ion_half_1v0_ua (uA)
     - 29.15
     - 29.45
     - 29.33
     - at least 12
   * - core.ion_half_1v2_ua (uA)
     - 30.58
     - 30.92
     - 30.24
     - at most 40
   * - core.ion_twothirds_1v2_ua (uA)
     - 23.18
     - 23.37
     - 22.86
     - at most 40

Matching
--------

The row ilim_mismatch holds the sigma over the mean of ILIM to at most 0.03 (3%) over 20 fixed-seed mismatch samples at each corner. Its bench, benches/ilim.sp, is the bias cell with the two comparator tails on VLP and one limiter stack of the core (150 limiter units under VLP, 150 cascode units under VLC) whose drain is held at 0.6 V, and measure/ilim.py prints the limiter current averaged from 10 to 12 us as ilim.ilim_ua. The sign-off takes the sigma of the samples and divides it by their mean, so the bound is written as the fraction 0.03 and the row has no unit. Run it with ``signoff sim signoff/sc_converter.toml ilim --corner typical --samples 20``. Sample N runs with seed N.

.. list-table:: ILIM under mismatch, commit aad8bc2
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Lowest (uA)
     - Highest (uA)
     - Sigma / mean
   * - typical, 20 samples, extracted
     - 14.40 (seed 9)
     - 16.00 (seed 7)
     - 2.65%
   * - slow, 20 samples, extracted
     - 14.22 (seed 9)
     - 15.74 (seed 7)
     - 2.55%
   * - fast, 20 samples, extracted
     - 14.20 (seed 9)
     - 15.82 (seed 7)
     - 2.53%
   * - typical, 60 samples, extracted
     - 13.90
     - 16.00
     - 2.46%
   * - typical, 60 samples, schematic
     - 13.86
     - 15.83
     - 2.46%
   * - typical, 20 samples, schematic
     - 14.75
     - 15.63
     - 1.55%

The row is met. ngspice draws the mismatch of each device in netlist order, and the extraction lists the devices in another order than the schematic, so a seed gives different samples on the two netlists. Over 60 samples both give 2.46%, and the 20-sample figures of 1.55% and 2.65% are two estimates of it. The 20-sample figure itself spreads by about 16% (one sigma) from one set of seeds to another, so the row has about one sigma of margin.

The shares below were found on scratch netlists of the cell's schematic before its boost was changed (not a commit), run with ngspice and the kit's mismatch sections outside the sign-off, by keeping the kit's mismatch on one group of devices and switching it off on all others (mm_ok = 0), 20 seeds at typical each. They are estimates of the same 16% uncertainty, and their root sum of squares (2.9%) is close to the whole figure.

.. list-table:: Shares of the ILIM spread, 20 samples at typical, schematic
   :header-rows: 1
   :widths: 50 20 30

   * - Devices with mismatch
     - Sigma / mean
     - Budget in the plan
   * - beta multiplier (M3, M4, M7, M8, R1, cascodes)
     - 1.92%
     - reference, 2.0%
   * - MD's current source M64
     - 0.97%
     - reference
   * - MD (M65)
     - 0.82%
     - reference
   * - R5
     - 0.70%
     - reference
   * - cascode bias branch (M15 to M63, M38, R2, M12 to M14)
     - 0.70%
     - mirrors, 1.5%
   * - limiter replica M68 to M76
     - 1.31%
     - limiter against its replica, 1.0%
   * - limiter and cascode of the bench
     - 0.66%
     - limiter against its replica

The reference takes about 2.4% together, over its budget of 2.0%, and the limiter against its replica 1.5%, over 1.0%. No mirror stands between R5 and the replica, which leaves the 1.5% of the mirrors unused, so the total stays under 3%. The multiplier reaches I_R only through the VGS of MD, whose current it sets, so its share is a fifth of what it gave in the former cell.

Attempts
~~~~~~~~

The first attempts kept the PTAT beta multiplier as the reference of the limiters and were run outside the sign-off on netlists of the bias edited by a script, with ngspice and the kit's mismatch sections, 20 seeds at typical, and bias.sp at slow for the start-up. A stack is written as series by parallel: 4 by 4 is four devices in series, each of four unit fingers, with the strength of one unit.

.. list-table:: Attempts at the ILIM row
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
   * - 5: PTAT cell with the replica 8 by 8 (commit bcc8ebf, extracted)
     - 12.3% (sign-off run)
     - 2.93 us
   * - 6: threshold-over-R reference feeding the replica directly (this cell)
     - 2.65% (20 samples), 2.46% (60 samples), extracted
     - 2.59 us extracted

Attempts 1 to 5 show that the beta multiplier cannot set the limiter current closely enough while it must also start within 4 us. The threshold-over-R reference moves the multiplier out of the path of ILIM, except through the VGS of MD.

Extreme samples
~~~~~~~~~~~~~~~

The sample of lowest ILIM at slow (seed 9, 14.22 uA, 3.6% under nominal) was run once through the wake-up bench, outside the sign-off. ``signoff sim`` cannot pick one sample of a whole-circuit bench, because ``--samples`` acts only on rows that have samples, so the run was made as follows. The deck that ``signoff sim signoff/sc_converter.toml wake_up --corner slow`` wrote (run.sp, with its cells.spice) was copied, its kit sections were changed to their _mismatch variants, the seed was set to 9, and the load instance was moved after the converter, so that the bias cell is the first instance that draws mismatch, as it is in ilim.sp. ngspice draws in netlist order, so the bias then gets the same draws as in the ilim bench. The deck was run with ngspice on one thread and measured with the bench's own post script. The ilim bench run of seed 9 at slow, copied and given a measure of VLP, gave a mean VLP of 490.79 mV from 10 to 12 us.

.. list-table:: Wake-up at slow with the sample of lowest ILIM, extracted core, bias and nonoverlap
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - ILIM of the sample at slow
     - settle_us
     - Limit
   * - nominal, ``signoff sim signoff/sc_converter.toml wake_up --corner slow``
     - 14.76 uA
     - 18.91
     - at most 30 us
   * - seed 9, copied deck
     - 14.22 uA
     - 19.31
     - at most 30 us

The whole-circuit run of seed 9 gave a mean VLP of 490.29 mV from 20 to 60 us, 0.5 mV under the ilim bench, so the bias drew the same mismatch in both. The other blocks of the converter carry draws of the same seed too, so the run is one sample of the whole circuit. The sample of highest ILIM was not run through a whole-circuit bench. At fast it is 7.1% over nominal, which would take ION at 1/2 and 1.2 V to about 33.1 uA in proportion, against 40 uA.

Layout
------

layout/bias.tcl draws the cell in Magic, and ``make build/layout/bias.gds`` (part of ``make layout``) runs it. Every device comes from the kit's Magic generators (sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh and cap_cmim), and every wire is placed by the script. The cell is checked and extracted as a listed cell of signoff/power_core.toml.

Floorplan
~~~~~~~~~

The cell is 379.2 by 240.8 um (91,306 um2 in the sign-off's area figure, against 56,994 um2 for the former cell). From the bottom it holds three resistor rows, each under a channel of its own (R6 and R5, R3 and R2, R1 and R4), the NMOS channel, the NMOS row, the gate channel, the PMOS row, the PMOS channel, and a row with the MIM units. The NMOS hang from a common top edge and the PMOS stand on a common bottom edge, so every gate contact faces the gate channel. Each source and drain stripe drops on Metal2 to a Metal3 track of its net in the channel next to its row, each gate rises on Metal2 to its own half of the gate channel (NMOS below, PMOS above), and a Metal4 riser joins a net's tracks in different channels. The MIM units reach the PMOS channel on Metal4 drops. The substrate is tied to VSS under the NMOS row, and the one n-well is tied to VIN above the PMOS row. About 100 by 70 um at the upper right is empty, because the NMOS row (379 um) and R2 set the width while the PMOS and capacitor rows end near 280 um.

Tracks sit at a pitch of 1.2 um. The empty slot between two tracks holds a VSS shield wherever one of them carries a net that swings (PD, PDB, BST, NX, BOOST, BOOSTB, BOOSTD, VLB, NBB, VCB, YB and NRB), and the shields are joined by a Metal4 column at the left edge. The quiet bias nets have no shield between them, because a shield adds to their load. Where two nets' spans lie apart along a row they share one slot, and the script stops with an error if they would overlap.

The reference (M81, M82, M66, M85, M83, M67 and M65) sits at the left end of the NMOS row, over the ends of R6 and R5, with M64 and C11 above it, so that X and Y carry only 14.5 fF and 22.7 fF of wiring. X leaves M66 upwards into the gate channel, so that its stripe does not run beside the VLP stripe of the same device. M65 has a gate contact over only a fifth of its 40 um gate.

Every port is labelled on its Metal3 track at the left edge:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Port
     - Track
     - Pins
   * - VIN
     - PMOS channel
     - PMOS sources, n-well tie, MIM plates
   * - VSS
     - NMOS channel
     - NMOS sources, substrate tie, shields
   * - PD
     - gate channel, NMOS half
     - power-down inverter and clamps
   * - VLP
     - gate channel, PMOS half
     - replica and timer gates, MF
   * - VLC
     - PMOS channel
     - C7, R4, the boost transmission gate

Matched devices
~~~~~~~~~~~~~~~

The devices that must match sit side by side in one orientation, and the schematic has no dummies. The NB mirror family (M23, M18, M3, M12 and M4) is one group in the NMOS row. The limiter replica M68 to M75 is eight equal devices in a row, followed by its cascode M76 and the boost units M78 and M79, and the cascode bias stack M15 to M63 is a second such row. The 39-unit boost sink M35 sits at the right end of the NMOS row, away from the mirror family. Its ratio to M3 sets VLB only while the boost runs.

Resistors
~~~~~~~~~

The resistors are snakes of 0.5 um wide segments at the generator's pitch of 0.98 um, with the schematic's number of segments (b + 1). The sign-off takes Magic's centre line less 0.46 um for each bend as the model's length, so segments of 20 um would extract 3.3% low and raise I0 and I_R by as much. The segments are therefore 20.69 um long, and the extraction gives the schematic's l of 20 um within 0.1%. Magic writes the resistors without EXTBlock (111/0), and rhigh without the nSD (7/0) that must equal its pSD, so layout/bias.tcl adds both to the resistor cells of the GDS with KLayout after Magic has written it.

Checks
~~~~~~

Run ``make layout extracted`` and ``signoff run signoff/power_core.toml --only drc,lvs,pex -j 1``. On commit aad8bc2 the run gave:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - PASS, no errors in the kit's KLayout deck
   * - lvs
     - PASS, 100 devices and 5 ports match
   * - pex
     - PASS, 4,062 fF of wiring capacitance (bias.wiring_fF), against 2,185 fF for the former cell

The extraction folds 334 fingers into 85 devices (``make extracted``). The wiring on the nets that set the start-up is close to the former cell's: NB 37.1 fF, ST 14.8 fF and the timer node CT 25.4 fF. The boost signals carry 100 to 125 fF each, which slows their edges, and that is why the end of the boost must not depend on the order of its edges (see Design failures).

Design failures
---------------

The entries before "ILIM set by the beta multiplier" are of the former PTAT cell, where the multiplier's PMOS gate was the port VBP (now the internal node VBM) and the replica branch was the one that now makes VLPM.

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
   The sample of seed 3 has ILIM 19% below nominal at slow, so ION at 2/3 falls in proportion to about 15 uA against the 18 uA that the wake-up budget needs, and Vout settles after 35.8 us. The present cell holds ILIM at slow within 3.6% of nominal over 20 samples, and its lowest sample wakes up in 19.31 us (Extreme samples).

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

ILIM set by the beta multiplier
   Every attempt that kept the PTAT multiplier as the limiters' reference (attempts 1 to 5 in Matching) left ILIM at 3.5 to 13.9% sigma over mean, or started too slowly. The limiters now take I_R = VGS / R5 straight through their replica, and the multiplier only sets MD's current.

End of the boost pulled VLP down
   In the first drawing of this cell the boost units of VLP were cut by M80 (BOOSTB) while MFB, on X with R6 beside R5, stopped only when BOOST fell and BOOSTD grounded its gate. With 100 to 125 fF of wiring on those nets their edges took about 50 ns at slow, and MFB drew 2 uA from VLP after the boost units had stopped, so VLP fell 9 mV and VLPM 34 mV. The tail current rose to 416 nA (30% over its final value) and recovered only with the 1.5 us time constant of VLP, so startup_us read 6.29, 4.59 and 3.60 us at slow, typical and fast on the extracted cell. The schematic already showed the step (14% at slow) and passed by a small margin. MFB now drains into NUCP, the node of the boost units, so that M80 disconnects both from VLP at once, and it has its own source node XB and R6, so that X does not move when the boost ends. The switch M86 that joined VLPM to VLP during the boost was removed, because VLPM follows 2 I0 and settles 7 mV above VLP at slow and 8 mV below it at fast, so the link held VLP 5 mV off its final value during the boost at fast. The boost has 19 units, one less than R5 / R6 (19.2), because the replica itself carries the twentieth share, and the VLB sink has 39 units instead of 40, which brought VLC within 10 mV of its final value during the boost at fast. startup_us is now 2.59, 2.92 and 3.19 us on the extracted cell.

Boost follower leaking at fast
   With R6 tied to VSS and its switch M81 removed, MFB sat with its source at 0 V after the boost, and at 70 C it leaked enough that the cell drew 0.399 uA at fast instead of 0.341 uA. M81 stays, so XB floats up and MFB is cut off.

VLB left at VIN
   Taking the VLB sink from the boost units' node NUC instead of VLPM let the switch M34 cut both at once, but after the boost nothing held VLB, which rose to VIN, and the transmission gates to VLC leaked at fast: VLC sat 31 mV high and startup_us read 11.06 us at fast on the schematic. R3 stays on VLPM.
