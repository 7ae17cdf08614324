Controller
==========

The controller (rtl/controller.sv) is a small synchronous state machine clocked by the 10.4 MHz bench clock. One clock period is one quarter (96.2 ns), and four running quarters make a switching cycle, with PHI high in the first two (P1) and low in the last two (P2). It chooses the ratio of the power stage, holds the phase table of every ratio, and sequences the wake-up, the tap checks and the ratio changes. It does not gate the stage itself: CMP gates the nonoverlap generator directly, and the controller only counts.

In simulation the controller runs inside ngspice through d_cosim. You build the library with ``make controller``, which runs ``ngspice vlnggen`` on rtl/controller_cosim.sv and rtl/controller.sv and writes build/controller/controller.so. A deck takes the controller from benches/include/controller.spice.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - bench clock, every rising edge ends a quarter
   * - PD
     - in
     - power-down, high is off, asynchronous reset
   * - CMP
     - in
     - main comparator, high while Vout is below the lower trip point
   * - CHK
     - in
     - check comparator, high when the selected tap is above Vref
   * - PHI
     - out
     - divider phase, high in P1
   * - RUN
     - out
     - stage enable, low during the wake-up wait, the wake-up checks and ratio changes
   * - CHECK
     - out
     - enables the ladder and the check comparator
   * - TAPSEL
     - out
     - 0 selects the 1/3 tap, 1 the 1/2 tap
   * - ACTIVE
     - out
     - high whenever the controller is out of reset, enables the main comparator
   * - DISCH
     - out
     - high during the wake-up wait, discharges VOUT
   * - EN1A to EN1I
     - out
     - switches closed in P1
   * - EN2A to EN2I
     - out
     - switches closed in P2

Every output comes straight from a flop, so no output glitches when several state bits change at one edge.

Normal operation
----------------

At every rising clock edge a flop samples CMP. A quarter counts as running when that sample was high while RUN was high, and only a running quarter advances the divider and the counters. The sample is taken one edge before it is used, so an asynchronous CMP reaches exactly one flop and every counter sees the same value. While CMP is low both phases are low, and the divider holds its phase until the stage runs again.

The phase table is below. The ratios close 7, 8 and 7 switches.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Set
     - EN1 (P1)
     - EN2 (P2)
     - Used
   * - 1/3
     - A C E
     - F G H I
     - regulation at 1/3
   * - 1/2
     - A B D E
     - F G H I
     - regulation at 1/2
   * - 2/3
     - A B D E
     - C F I
     - regulation at 2/3
   * - precharge
     - A B D E
     - none
     - six cycles after a step down from 2/3
   * - CF1 alone
     - A D
     - F H
     - after the precharge, until the sampled CMP falls

The ratio steps up after four consecutive cycles in which all four quarters ran. The change is made at the cycle boundary, after the last P2 quarter.

The ratio steps down after an idle window of 128 quarters in which at most 48 ran. The next lower tap is then checked for 8 quarters while regulation goes on (CHECK high, TAPSEL = 1 at 2/3 and 0 at 1/2), and CHK is sampled at the end. If the tap passed, the step down waits for the next cycle boundary, so that the old ratio always ends with a whole P2. If it failed, a new window starts. There is no step down from 1/3, and a step up cancels a pending check or step down.

Every ratio change holds RUN low for two quarters. The old set stays through the first quarter, the new set is loaded at the edge between them, and PHI is already high for P1 when RUN rises. No switch of the old set can then overlap one of the new set.

After a step down from 2/3 to 1/2 the stage first runs six loop-gated cycles with the precharge set (12 running quarters of P1), then runs CF1 alone until the sampled CMP next falls, and then loads the whole 1/2 set without a RUN pause, because the smaller sets are parts of it. The idle window and the step-down check are stopped through both stages, so a second step down can never cut them short. The step up is also stopped during the precharge, since its cycles deliver no P2 charge and always run. In the CF1-alone stage four full cycles in a row show a load that CF1 alone cannot carry, and the whole 1/2 set is then loaded at once, as when CMP falls.

Wake-up
-------

PD resets every register at once and every output goes low. Its falling edge is taken through two flops, so ACTIVE and DISCH rise at the second rising clock edge after PD falls. The sequence is then:

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Step
     - Quarters
     - Outputs
   * - wait for the bias
     - 48
     - ACTIVE, DISCH
   * - check the 1/3 tap
     - 8
     - CHECK, TAPSEL = 0
   * - check the 1/2 tap
     - 8
     - CHECK, TAPSEL = 1
   * - ratio change, no old set
     - 2
     - new set in the second quarter
   * - regulation
     -
     - RUN

The stage starts at 1/3 if the 1/3 tap passed, else at 1/2 if the 1/2 tap passed, else at 2/3. RUN rises 66 quarters (6.35 µs) after ACTIVE, which is 67 to 68 quarters after PD falls.

PD must be held high until VIN is valid, because PD is the controller's only reset.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Register
     - Bits
     - Content
   * - release_sync, active
     - 1, 1
     - two-flop release from PD
   * - cmp_sampled, cmp_previous
     - 1, 1
     - CMP at the last two edges
   * - state
     - 3
     - WAKE, CHECK_THIRD, CHECK_HALF, CHANGE_OUT, CHANGE_IN, REGULATE, PRECHARGE, SOLO
   * - ratio
     - 2
     - NONE, THIRD, HALF, TWO_THIRDS
   * - quarter
     - 2
     - divider, PHI high in 0 and 1
   * - timer
     - 6
     - quarters of the wait and of the checks, cycles of the precharge
   * - cycle_clean, full_cycles
     - 1, 2
     - whole cycles in a row for the step up
   * - window, window_runs
     - 7, 6
     - quarters of the idle window and how many ran
   * - checking, step_down
     - 1, 1
     - step-down check in progress, tap passed
   * - third_passed, lift
     - 1, 1
     - 1/3 tap result of the wake-up, precharge due after the change

Every code of every register leads somewhere. The 3-bit state uses all eight codes. A ratio of NONE in a running or changing state, and any ratio but 1/2 in the precharge or the CF1-alone stage, sends the controller to the start of the wake-up. Counters compare with greater-or-equal, so no count can pass its end. Only bit 0 of the ratio depends on CHK when the wake-up choice is made, and a single flop takes CHK at the end of every other check.

Simulation model
----------------

benches/include/controller.spice defines the subcircuit controller with the ports VLOGIC VSS CLK PD CMP CHK PHI RUN CHECK TAPSEL ACTIVE DISCH EN1A to EN1I EN2A to EN2I, in that order.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Setting
   * - input cells
     - one sg13g2_inv_1 on VLOGIC loads each of CLK, PD, CMP and CHK
   * - adc_bridge
     - in_low 0.4 V, in_high 0.5 V, 0.1 ns delays
   * - d_cosim
     - build/controller/controller.so, output delay 1 ns
   * - dac_bridge
     - the complement of each bit, 1.2 V for 0 and 0 V for 1, 1 ns edges
   * - output cells
     - one sg13g2_inv_1 on VLOGIC for each output

The input threshold of 0.45 V is the middle of the lowest VLOGIC, so one threshold serves 0.9 to 1.2 V. The bridge drives each output inverter with the complement of its bit at 0 or 1.2 V, the highest VLOGIC, so that its PMOS is fully off at every supply, and the inverter gives the bit at the VLOGIC level. The first cut used two inverters for each output; one is enough to stand for an output cell, and the 24 inverters removed were an eighth of the transistors of a whole-circuit run.

Verilator does not keep the port order, so rtl/controller_cosim.sv joins the ports into one input vector (CLK PD CMP CHK) and one output vector (PHI RUN CHECK TAPSEL ACTIVE DISCH EN1A to EN1I EN2A to EN2I). d_cosim connects a vector from its most significant bit down, which is the order above.

The include costs about 10 CPU seconds per 20 µs of transient with a 2 ns step, measured at the typical corner as the difference between a deck with the include (10.35 s) and the same sources alone (0.32 s).

Smoke run
---------

The smoke run simulates the kit's input and output cells as transistors around the Verilator build of the RTL, so its levels and times are from the schematic of those cells. ``make smoke`` runs it at the typical corner, and ``make test`` includes it.

``/usr/bin/python3 tests/controller_smoke.py [RUN_FOLDER] [--corner typical|slow|fast] [--stop TIME]`` runs tests/controller_smoke.sp in a folder under /tmp with the kit's .spiceinit and a copy of the include whose $ROOT is resolved. Every input reaches the controller at 0.9 V through 1 kohm with 1 ns edges, each output is loaded by a kit inverter, and VLOGIC steps 1.0, 1.2 and 0.9 V. The script checks 33 levels: the wake-up, the tap choice of 1/2, the divider holding P2 while CMP is low, the step up to 2/3, the step-down check and the step down with its precharge and CF1-alone stage, and power-down. It exits non-zero on a failed level, a missing library, an ngspice error or a d_cosim message that the library failed to load or that an input event fell in the past.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Levels
     - CPU for 35.2 µs
     - Power-down to every output below 10%
   * - typical (tt, 27 C)
     - 33 of 33
     - 23.5 s
     - 2.1 ns
   * - slow (ss, 0 C)
     - 33 of 33
     - 24.6 s
     - 2.2 ns
   * - fast (ff, 70 C)
     - 33 of 33
     - 24.6 s
     - 2.3 ns

The controller has no sign-off bench yet. The self-checking logic bench, the reset test in Icarus and the OpenROAD flow are not written.

Design notes
------------

vlnggen wrote no controller.so
   vlnggen names the library after the first source ending in .v, so with .sv sources it wrote a hidden file called .so and still quit with status 0. The Makefile rule now checks for that file, renames it and fails when it is missing.

Verilator stopped on a comment
   A line comment that began with the word Verilator was read as a pragma (BADVLTPRAGMA). The comment was reworded.

Icarus rejected an enum assignment
   Icarus asked for an explicit cast on a conditional expression between enum values. Those assignments are now written with if and else.

d_cosim reported its time ahead of ngspice
   With an output delay of 0.2 ns, d_cosim printed "XSPICE time is behind vtime" 31 times in the smoke run, because it truncates the time step to a third of that delay after an output change. No input was lost, and with the delay at 1 ns the message is gone at every corner.

A missing library is only a message
   When d_cosim cannot load its library it prints "d_cosim failed to load simulation binary" and ngspice carries on with every output low. The smoke script fails on that message, and a deck that expects the controller to stay off (for example in power-down) cannot tell the difference by its figures alone.

The stage went back to 2/3 after every step down at the slow corner
   At 6 µA and the slow corner CF1 alone runs about half of the time, so four full cycles came before CMP fell and the CF1-alone stage stepped the stage up to 2/3. The next idle window brought it back to 1/2 and the same happened again, so the efficiency bench never saw 1/2. Four full cycles in the CF1-alone stage now load the whole 1/2 set, and only a load that 1/2 cannot carry steps the stage up from there.
