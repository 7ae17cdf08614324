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

At every rising clock edge a flop samples CMP. A quarter counts as running when that sample was high while RUN was high, and only a running quarter advances the divider and the counters. The sample is taken one edge before it is used, so an asynchronous CMP reaches exactly one flop and every counter sees the same value. CHK is taken through two flops (see Synchronisers). While CMP is low both phases are low, and the divider holds its phase until the stage runs again.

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
   * - chk_first, chk_synced
     - 1, 1
     - two-flop synchroniser of CHK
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

Every code of every register leads somewhere. The 3-bit state uses all eight codes. A ratio of NONE in a running or changing state, and any ratio but 1/2 in the precharge or the CF1-alone stage, sends the controller to the start of the wake-up. Counters compare with greater-or-equal, so no count can pass its end. The logic bench plants each of these combinations and checks the way back.

Synchronisers
-------------

CMP and CHK come from continuous-time comparators and are asynchronous to CLK.

CHK is taken through two flops (chk_first, chk_synced), and every check reads chk_synced at its last edge. That value is CHK as it was two edges earlier, so the tap and the check comparator have six quarters (577 ns) to settle after CHECK rises, against a ladder time constant of some tens of nanoseconds and a comparator delay under 96 ns. The wake-up sequence and the smoke levels are unchanged by it.

CMP stays on one flop (cmp_sampled), because CMP gates the stage directly and the flop only counts, so a second flop would make the counters lag the stage by a quarter. Its metastability is covered by the time left to resolve it, which is almost the whole clock period. The mean time between failures is

.. math::

   \mathrm{MTBF} = \frac{e^{t_r/\tau}}{T_0 \, f_{clk} \, f_{data}}

with these figures at the slow corner:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Figure
     - Value
     - Source
   * - :math:`\tau`
     - 0.84 ns
     - ngspice run of the kit's sg13g2_dfrbpq_1 (the flop the flow maps cmp_sampled to) at ss, 0.9 V and 0 C, ``make regeneration``; the largest slope of clock-to-Q delay against the log of the data offset (1.58, 3.51 and 4.69 ns at 10, 1 and 0.1 ps), so an upper bound
   * - :math:`T_0`
     - 0.27 ns
     - the widest setup plus hold window of pin D in the kit's slow Liberty (1.08 V, 125 C), over its slew table
   * - :math:`t_r`
     - 82 ns
     - the period (96.15 ns) less the clock uncertainty and four times the slowest path from cmp_sampled at the slow Liberty corner (3.1 ns, from the routed design), to allow for 0.9 V and 0 C, and 1 ns of setup
   * - :math:`f_{clk}`
     - 10.4 MHz
     - bench clock
   * - :math:`f_{data}`
     - 5.2 MHz
     - an upper bound of CMP's edge rate, one edge per two quarters

This gives :math:`e^{97.6}/(1.5 \cdot 10^4\,\mathrm{s^{-1}})`, about :math:`10^{38}` s, so a single flop is enough. Below 0.01 ps of offset the run stops resolving the balance point (the delay stays at 4.94 ns), which is why the slope is taken from the first decades.

Simulation model
----------------

benches/include/controller.spice defines the subcircuit controller with the ports VLOGIC VSS CLK PD CMP CHK PHI RUN CHECK TAPSEL ACTIVE DISCH EN1A to EN1I EN2A to EN2I, in that order.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Setting
   * - input cells
     - one sg13g2_inv_1 on VLOGIC loads each of PD, CMP and CHK; CLK carries that cell's pin capacitance from the kit's typical Liberty, 2.87 fF, because the cell's unloaded output took about two fifths of a whole-circuit run (doc/notes/integration.rst)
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

Reset test
----------

``make reset`` compiles tb/controller_reset_tb.sv with rtl/controller.sv in Icarus and prints ``unknown_outputs = N``, the number of the 24 output bits that were ever X or Z. Every register and input starts unknown. PD is asserted and the outputs are sampled before any clock edge, then after each edge of four clock cycles with CMP and CHK still unknown. PD is then released with known inputs, and the outputs are sampled after every rising edge and in the middle of every quarter for 400 quarters, through the wake-up into regulation, with CMP in bursts and CHK passing from the 150th quarter. The command fails when the simulation does not finish. A copy of the RTL with the reset of PHI removed gave ``unknown_outputs = 1``.

Logic bench
-----------

``make logic`` compiles tb/logic_tb.sv with the real-number model (model/sc_plant.sv, model/sc_model.sv) and rtl/controller.sv in Icarus, and prints each check with what it expected and what it saw, then ``failures = N``, the number of failed checks. ``make logic MODEL_SOURCES="..."`` takes the model from elsewhere. The command fails when the simulation does not finish.

The bench drives CLK, PD, Vin, Vref and the load, logs every output once a quarter just before the rising edge, and judges the log. A quarter counts as running when RUN and the controller's own CMP sample (cmp_sampled) are high, as in the RTL. A reference of the step-up rule runs on every quarter of every case: it keeps its own divider and count of full cycles, and expects the step up (or, from CF1 alone, the whole 1/2 set) on the quarter after every fourth consecutive full cycle at 1/3, 1/2 or CF1 alone, and at no other time.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Check
     - Stimulus
     - Expected
   * - wake-up sequence
     - PD released, Vin 1.0 V, Vref 400 mV, 6 µA
     - ACTIVE two edges after release, DISCH 48 quarters, CHECK of the 1/3 tap 8 and of the 1/2 tap 8, RUN low 2
   * - tap choice, three cases
     - Vin 1.0 V and Vref 400 mV, 0.9 V and 450 mV, 1.2 V and 350 mV
     - start at 1/2, 2/3 and 1/3
   * - wake-up returns to 1/2
     - as above, 600 quarters
     - 2/3 during the ramp, then the whole 1/2 set, 1/2 at the end, Vout 370 to 430 mV over the last 100 quarters
   * - staged precharge
     - the step down of that wake-up
     - old set and precharge set with RUN low, 12 running P1 and 12 running P2 quarters with A B D E only, CF1 alone, then the whole 1/2 set, RUN high throughout
   * - regulation at 1/2
     - as above
     - Vout 370 to 430 mV from 20 quarters after the whole 1/2 set
   * - PD during the wake-up wait
     - PD asserted 20 quarters after release
     - every output low 1 ns later, before any edge
   * - new wake-up
     - PD released again
     - outputs low while PD is high, then the whole wake-up sequence and RUN
   * - tap checks in regulation
     - Vin 1.2 V, Vref 350 mV, 3 µA, 900 quarters
     - CHECK with TAPSEL high at 2/3 and low at 1/2, at least 8 quarters each, none at 1/3
   * - two steps down to 1/3
     - as above
     - the whole 1/2 set, then 1/3, 1/3 at the end, Vout 320 to 380 mV over the last 100 quarters
   * - step up under load
     - Vin 1.2 V, Vref 500 mV, 6 µA at 1/2, then Vin to 0.9 V in 1 µs
     - 2/3 after exactly four full cycles, no error of the step-up reference
   * - clock stopped
     - clock held low for 10 µs in regulation at 1/2, Vin 1.0 V, 6 µA
     - no output moves during the stop, then regulation, Vout 370 to 430 mV over the last 100 of 400 quarters
   * - unused register combinations
     - state and ratio planted between two edges: five states with NONE, PRECHARGE and SOLO with 1/3 or 2/3
     - on the next edge the wake-up start (DISCH, RUN low, no switch), then DISCH 48 quarters, both tap checks and RUN low 2
   * - switch sets
     - whole run
     - only the five sets of the phase table, and no change while RUN is high except precharge to CF1 alone to 1/2
   * - step-up rule
     - whole run
     - no error of the reference, at least one step up

The planted fault step_up_five (tests/faults/step_up_five.patch, a controller that steps up after five full cycles) makes the step-up reference fail, and with it the step up under load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model
     - Clean RTL
     - step_up_five
     - CPU
   * - the model's working files before its first commit (sc_plant.sv with md5 497221d9)
     - 16 of 16 pass
     - 14 of 16 pass, failures = 2
     - 56 s
   * - a later version of the same files (sc_plant.sv with md5 6c8d0d8f)
     - 16 of 16 pass
     - not run
     - 59 s
   * - a simplified stand-in plant used while the model was written, outside the project
     - 16 of 16 pass
     - 14 of 16 pass, failures = 2
     - 1.6 s

These runs were made outside the project tree, with the model files copied in. With both files in model/ the command bench ``logic`` gave ``failures = 0`` in ``signoff sim`` (stand-in plant).

OpenROAD flow
-------------

``make flow`` runs flow/run.sh, which takes rtl/controller.sv through the PDK's stock ORFS ($FLOW_HOME, platform ihp-sg13g2, Yosys with read_slang) into build/flow, from an empty folder each time. flow/config.mk times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together (CORNERS), with a hold margin of 0.1 ns, a clock-tree cluster size of 8 and a buffer distance of 30 µm, the routing tracks of flow/make_tracks.tcl on the cells' grid, the layer adjustment of flow/fastroute.tcl, fillers without decap cells, and two threads. flow/controller.sdc sets the 96.15 ns clock with 0.2 ns of uncertainty, derates every cell and net by 5% early and late, and places every input and output at a fifth of the period. CMP, CHK and PD enter through synchroniser flops, so their hold checks are removed.

After the flow, flow/report.tcl loads 6_final.odb, its SDC and SPEF, and the two Liberty corners in one OpenROAD session, and prints the worst setup and hold slack over both. The script then runs the PDK's KLayout deck (sg13g2_minimal) on 6_final.gds, with its global density and 800 µm window coverage rules off, because they are met by the fill of the chip that the converter is placed in. It prints ``violations``, the sum of the detailed router's DRC count, the KLayout markers, the antenna violations and the slew, capacitance and fanout violations. A failed step, a missing result file or a figure that can't be read fails the script.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - setup_slack_ns
     - 75.61 ns
     - worst of both corners, on a path from an input (a fifth of the period of input delay)
   * - hold_slack_ns
     - 0.078 ns
     - worst of both corners
   * - violations
     - 0
     - router DRC 0, KLayout 0, antenna 0, slew, capacitance and fanout 0
   * - design area
     - 8,479 µm²
     - 45% of the core, 59 flops
   * - run time
     - 148 s wall, 182 s CPU
     - ORFS steps up to the final report, two threads, on an 8-core machine shared with other runs; the timing session and KLayout add about 10 s

Note that the Liberty corners are those the PDK ships (1.08 to 1.32 V), while the controller runs from VLOGIC at 0.9 to 1.2 V. At 96 ns the period leaves more than 90 ns of setup slack at the slow corner, which covers the slower gates at 0.9 V.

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

The clock root drove 16 buffers
   With a buffer distance of 100 µm, the clock tree builder put all 16 leaf buffers on the root buffer, against Liberty's fanout limit of 8, and the flow ended with one fanout violation. A distance of 30 µm inserts the intermediate levels, and the violation is gone.

KLayout reported 15 density markers
   The minimal deck's global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2) and its 800 µm window coverage rules each flagged the whole 175 µm block. They are judged on a whole chip with its fill, so the flow runs the deck with densityRules=false, which leaves every width, space and enclosure rule in force. No other marker was found.

The logic bench printed empty descriptions
   Icarus returns an empty string from a conditional between two strings. The bench builds those descriptions with if and else.

A hold margin of 0.25 ns stopped the flow
   With HOLD_SLACK_MARGIN at 0.25 ns, above the 0.2 ns clock uncertainty, the repair after the clock tree inserted 102 hold buffers, reached the flow's buffer limit (RSZ-0060) and failed, and run.sh failed with it. The margin is 0.1 ns.
