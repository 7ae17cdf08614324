Whole converter
===============

Every figure here comes from a whole-circuit bench on the schematic, run with ``signoff sim`` at one corner.

Netlists named missing symbols
   The kit's xschemrc picks its symbol library from the PDK variable, which this machine sets to another kit, so every device came out as "IS MISSING" and the netlist had no devices. The Makefile now runs xschem with PDK=ihp-sg13g2, and the netlist rule fails on a missing symbol or subcircuit.

Efficiency window not at 1/2
   The first efficiency run measured from 40 to 60 µs and found the stage still at 2/3, because the first idle window after the wake-up includes the ramp and the precharge is loop-gated, so the return to 1/2 came at 46 µs at typical. The measurement now finds the last return to 1/2 from the enables EN1D and EN2G, waits 1 µs and needs at least 10 µs of run after it.

A controller that never loaded passed unseen
   When d_cosim cannot load its library it prints a message and ngspice goes on with every controller output low, so a power-down bench would still give a figure. Every whole-circuit measurement now reads the run log and fails on that message.

Overshoot above the upper trip point
   At 6 to 9 µA the stage regulates the valley. CMP rises at the lower trip point, and the next P2 dumps the charge that the flying capacitors took in P1 (10 to 14 mV of VOUT at once), so VOUT rises 15 to 20 mV above the upper trip point before the loop stops it. The load step reached 431.4 mV at the slow corner, where the hysteresis was 19.4 mV and the comparator delay 74 ns. The comparator's trip points now sit about 6 mV below VREF by an asymmetric input pair, which centres the ripple on VREF, and its hysteresis stays between 13.4 and 16.5 mV over the corners.

Load step window inside the slow wake-up
   With the cascoded limiters the slow corner carries less current, and at 16 µs, where the judged window began, VOUT was still rising (338 mV). The load step now holds 0 µA until 39 µs and is judged from 24 µs, after the wake-up has settled at every corner, and each load segment still lasts 15 µs. The line step, whose wake-up at 6 µA and 1.2 V ends near 22.5 µs at the slow corner, is judged from 24 µs, ahead of its first input step at 30 µs.

Operating points found only by the transient fallback
   In the load step, efficiency, wake-up and comparator benches ngspice reached its operating point only through its transient fallback, which signoff noted. With steps of at most 10 ns and reltol 1e-4 the fallback failed as well, at the slow corner, in eight runs out of eight. The benches now start with VIN, VLOGIC and PD at 0 V and raise them in 0.1 µs (0.05 µs in the comparator bench), so the operating point at t = 0 has the circuit unpowered and is found directly, and the circuit then powers up with PD high. Every whole-circuit bench still holds PD high until 1 µs, so the nonoverlap latch and the controller start from a defined state before anything is judged. Which node kept the powered operating point from converging was not traced.

Runs over their time-out in CI
   A whole-circuit run took 15 to 17 CPU minutes with steps of at most 2 ns, above the plan's budget of 10, and the CI machine ran more runs at once than it had cores, so the efficiency run at typical stopped at its 20-minute time-out and the sign-off failed. ``make test`` now gives ``signoff run`` one job a core, and the whole-circuit benches have a time-out of 30 minutes, the longest that signoff allows. The whole-circuit decks take steps of at most 10 ns; on the typical load step this moved the band from 379.2 to 415.5 mV to 378.9 to 415.5 mV. One kit inverter now stands for each controller output cell instead of two. With both, the typical load step takes 11.7 CPU minutes, still above the plan's budget. The comparator's ramps now run at 4 mV/µs with steps of at most 5 ns, which took a mismatch sample from 30 to 9.7 CPU seconds; the offset sigma stayed at 2.07 mV and the typical delay went from 54.9 to 53.8 ns. The power stage bench takes steps of at most 2 ns instead of 0.5 ns, which took its typical run from 6.8 to 4.5 CPU minutes and moved every ION by under 0.1%. The load step and power stage figures at other settings come from copies of the signoff run folder run by hand.

A looser tolerance stopped runs
   With reltol 1e-3, ngspice's default, the typical load step took 6.9 CPU minutes, but in the sign-off run the line step at the slow corner stopped at 24.8 µs with "Timestep too small", while the main comparator was switching. A run of its first 30 µs with the iteration limit raised to 40 stopped at the same point. Ten more runs of its first 30 µs at reltol 1e-3, with the largest step moved between 4.8 and 10.1 ns or a capacitance of 10 or 100 aF added to every node, stopped once more, at 23.4 µs with 10 aF. ngspice named no node, and the cause has not been traced. The tolerance stays at reltol 1e-4, at which no run has stopped part-way, in the earlier sign-off runs or in this work.

Efficiency run stopped at fast with the new bias
   In the first sign-off run of the threshold-over-R bias (commit c3c2c82), the efficiency bench at fast stopped at 61.56 us with "Timestep too small", cause unrecorded, as Vout reached the lower trip point and the main comparator began to switch, so the row had no value. A copy of the run folder stopped at the same time point, and with the transient iteration limit raised to 100 as well. A copy that saved the bias cell's internal nodes showed them all steady through the stop, XB held at 145 mV by leakage alone, and named no node. With a 1 Tohm shunt on every node (rshunt=1e12) the copy ran to the end and gave 51.59%, and with steps of at most 5 ns it gave 51.56%. signoff/sc_converter.toml now sets rshunt=1e12 for every bench. The shunts draw about 1 pA a volt a node, which adds to every current figure and takes from the efficiency, and on the bias bench they moved startup_us by at most 0.09 us and every level and current by under 0.1%. Between the sign-off runs of commits c3c2c82 and 7ad8deb they raised the power-down current from 113.24 to 113.47 nA and the no-load current from 0.62102 to 0.62133 uA, and the efficiency at fast read 51.589%. Which node held Newton's iteration from converging was not traced.

Efficiency read from part of a burst pattern
   The efficiency was the mean power from 1 µs after the return to 1/2 to the end of the run. The bursts are unequal: a burst that ends after P1 leaves the flying capacitors charged, and the next one draws less from VIN. At typical the input charge of single ripple cycles ranged from 4.7 to 12.7 pC, and the two ends of the window also found the output capacitor at different voltages. Five runs of the same typical deck with different step and tolerance settings read 53.7 to 57.5% this way. The efficiency is now taken between two rising crossings of the ripple's middle that are at least 10 µs apart. Of all such pairs, it takes the one whose flying capacitors store the most nearly equal energy, per second of window, so that charge still stored at the end is not counted as spent. The bench saves the flying capacitors' plates for this. The same five runs now read 57.7 to 58.8%; the tightest (2 ns, reltol 1e-4) read 58.5%, and the sign-off settings (10 ns, reltol 1e-4) 58.1%. These five runs were copies of the signoff run folder run by hand.

The 1/3 case ended before the stage reached 1/3
   The bench third reached 1/3 before 67.5 µs in the first sign-off run, but at 68.7 µs in the second, so the post found EN1C low at 67.5 µs and the row had no value. The step down depends on when the idle windows close, which moves with the run. The 9 µA step now comes at 80 µs and the window is judged from 78 to 96 µs, with EN1C required high at 79.5 µs. In the sign-off run of commit 5ac92b0 the stage reached 1/3 at 66.5 µs, and Vout stayed within 330.7 to 358.5 mV.

Line drop at the ends of the Vref range
   The line step row runs at Vref 400 mV, where 1/2 still holds at Vin 0.9 V and 1/3 is never chosen. At either end of the Vref range a drop of Vin leaves the stage at a ratio that cannot reach Vref, and in P1 the top plates then sit above VIN, so A and B conduct backwards and the stage takes charge out of the output until the step up. The step up keeps its rule of four full cycles and the change, about 1.7 µs. ``make ranges`` runs two cases at typical on the schematic (benches/ranges.toml, outside CI). In drop_high the stage is back at 1/2 at 6 µA with Vref 500 mV and Vin 1.2 V, and Vin falls to 0.9 V in 1 µs at 50 µs. Vout fell from 505 to 436.2 mV (against 470 mV, Vref − 30 mV), stayed under 470 mV from 51.4 to 53.9 µs, and the stage reached 2/3 at 53.3 µs. In drop_low the stage is at 1/3 at 3 µA with Vref 350 mV, and Vin falls at 82 µs. Vout fell to 302.9 mV (against 320 mV) and the stage stepped up at 84.2 µs. Both figures are from the runs of commit 253d3f9's cells with the output capacitor as legal MIM units.

   Between the end of the Vin edge and the step up, Vout fell at 23 mV/µs in drop_high and 26 mV/µs in drop_low, against 15 and 7.5 mV/µs that the load alone draws from 400 pF. Without the backward flow drop_low would end near 324 mV and meet its band, while drop_high would still fall to about 453 mV, because the load alone takes 26 mV from the output in the 1.7 µs before a step up can happen. The backward flow is not stopped yet. A series diode costs about 0.3 V of headroom, which the limiters need at 2/3 and 0.9 V (ION at least 18 µA), and a check of the present tap while the stage runs keeps the ladder and the check comparator on, about 0.3 µA, which the efficiency at fast (53.6% against 50%) cannot spare. Both cases stand in signoff/pending with these figures.

Steps cut sevenfold by the controller's XSPICE devices
   A whole-circuit run took 10 to 17 CPU minutes. The first 15 µs of the typical load step took 100,112 Newton iterations over 22,022 accepted and 7,415 rejected time points, and about nine tenths of the time went into device evaluation. Half of the points fell within 2 ns after an edge of the bench clock, about 31 an edge while the stage was idle (18 with the fix below). A deck with only the controller include and the bench clock shows the same pattern: 13,579 iterations in 4 µs, and 3,005 with the clock's input cell (the sg13g2_inv_1 that loads CLK) left out, so most of the cost of an idle converter is that one cell switching at every edge. The root cause is in ngspice: any deck with an XSPICE device gets its truncation-error tolerance trtol cut from 7 to 1 (the log says "Reducing trtol to 1 for xspice 'A' devices"), for the whole circuit. The controller's two bridges and its d_cosim model keep no analog state, so the cut buys nothing here. signoff/sc_converter.toml now sets the control variable xtrtol to 7, the value that every deck without XSPICE devices already uses, and keeps reltol at 1e-4 for the Newton iterations. This halved the CPU time of the typical load step (see Simulation cost below), and it changes no stimulus, load or judged window.

Simulation cost
---------------

Every run below is a copy of a signoff run folder run by hand on the schematic at typical, or a ``signoff sim`` run, on a machine shared with other runs (load average 6 to 8 on 8 cores). CPU times are therefore about twice those of an idle machine, so compare them within this section only. Iterations count exactly.

The first 15 µs of load_step at typical:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Settings
     - Iterations
     - Accepted points
     - Rejected points
     - CPU (s)
   * - reltol 1e-4, trtol 1 (sign-off until now)
     - 100,112
     - 22,022
     - 7,415
     - 386
   * - reltol 1e-4, xtrtol 7 (sign-off now)
     - 61,640
     - 12,970
     - 3,629
     - 225
   * - as above, with a breakpoint-free bench clock of the same 10 to 90% edge time (tanh of a sine)
     - 63,577
     - 10,159
     - 4,158
     - 301

The whole load step at typical, judged from 24 to 84 µs, against a tight reference run (reltol 1e-5, steps of at most 2 ns, trtol 1):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Settings
     - vout_max (mV), difference
     - vout_min (mV), difference
     - CPU (s)
   * - reference, reltol 1e-5, 2 ns, trtol 1
     - 416.43
     - 378.65
     - 2,549
   * - reltol 1e-4, 10 ns, trtol 1 (sign-off until now)
     - 415.71, -0.73
     - 380.53, +1.88
     - 1,515
   * - reltol 1e-4, 10 ns, xtrtol 7 (sign-off now)
     - 414.01, -2.42
     - 380.74, +2.10
     - 777

The highest and lowest Vout of a window are single ripple peaks, and which burst makes them moves with any change of the time steps. Taken per 15 µs load segment, the mean Vout of all three runs agrees within 0.3 mV, and the extremes of both sign-off settings scatter about the reference by up to 1.9 mV (trtol 1) and 2.4 mV (xtrtol 7), in both directions:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Segment, highest / lowest / mean (mV)
     - 0 µA, 24 to 39 µs
     - 6 µA, 39 to 54 µs
     - 9 µA, 54 to 69 µs
     - 6 µA, 69 to 84 µs
   * - reference
     - 409.0 / 408.9 / 409.0
     - 410.2 / 378.6 / 394.7
     - 413.7 / 381.1 / 395.8
     - 416.4 / 382.1 / 397.3
   * - trtol 1
     - 408.9 / 408.8 / 408.9
     - 411.7 / 380.5 / 394.6
     - 415.6 / 381.2 / 396.0
     - 415.7 / 382.1 / 397.2
   * - xtrtol 7
     - 408.9 / 408.8 / 408.8
     - 411.1 / 380.7 / 394.6
     - 413.5 / 381.1 / 396.1
     - 414.0 / 382.1 / 397.1

Other changes were tried on the controller deck (4 µs, xtrtol 7, 9,078 iterations) and not kept. The breakpoint-free clock took 9,794 iterations, because the larger steps needed more Newton iterations each. A 10 fF wire load on the output of the CLK input cell took 17,662 iterations with trtol 1, against 13,579 without it. The trapezoidal method took 8,015 iterations, too small a gain to give up gear's damping. reltol 3e-4 and 1e-3 took 5,135 and 3,675 iterations, but reltol also sets the Newton tolerance, and the stop described under "A looser tolerance stopped runs" was met at 1e-3, so it stays at 1e-4.

Whole-circuit benches with the sign-off settings, before (trtol 1) and after (xtrtol 7). A before figure without a CPU time is the one of the sign-off run of commit 5ac92b0 in the README, on the same cells and decks, and a bench missing here was not run in this work.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Bench, corner
     - Before: CPU (s), figures
     - After: CPU (s), figures
   * - load_step, typical
     - 1,515, vout 380.53 to 415.71 mV
     - 777, vout 380.74 to 414.01 mV
   * - third, typical at 1.2 V
     - 2,023, vout 330.68 to 358.50 mV
     - 1,328, vout 330.68 to 358.55 mV
   * - efficiency, typical
     - 58.34%, ripple 34.61 mV
     - 967, 58.50%, ripple 34.21 mV
   * - line_step, slow
     - not run
     - 707, vout 383.94 to 408.08 mV
   * - wake_up, slow
     - settle 22.733 us
     - 1,119, settle 22.733 us
   * - iq, typical
     - 0.75722 uA
     - 490, 0.75714 uA

The whole ``make test`` of commit d1b5d01, in a clean clone on an otherwise idle 8-core machine, took 34.6 minutes of wall time and 169.5 CPU minutes, counted by the shell of .ci/run over its children. That is above the 150 CPU minutes aimed at. The whole-circuit benches now simulate the extracted core, 6 to 9 CPU minutes each, and signoff/power_core.toml runs the power stage bench at three corners with the drawn bias and nonoverlap extracted finger by finger, about 8 minutes each.

Simulation cost after the drawn bias and nonoverlap
---------------------------------------------------

The sign-off run of commit bcc8ebf took 362 CPU minutes, against about 180 allowed, because the whole-circuit benches had doubled since the drawn bias and nonoverlap replaced their schematics: the typical load step took 15.8 minutes. Three changes bring it back. Each was run with ``signoff sim`` at typical, one run at a time on an otherwise quiet machine, with the power stage, bias and nonoverlap generator extracted and the comparators and ladder from their schematics; the 12 µs copies below were copies of such a run folder, run by hand with ngspice on one thread.

Unfolded fingers in the bias extraction
   Magic writes each finger as its own device, and the drawn bias came out as 253 devices where its schematic has 74 instances, most of them multi-finger. The core's extraction was already folded back into multi-finger devices by layout/fold_fingers.py; the bias and the nonoverlap generator now are too (``make extracted``, and the extracted keys in both configurations). The bias folds to 63 devices; the nonoverlap generator has no parallel fingers and stays at 46. The typical load step took 7.8 minutes, and Vout stayed within 380.3 to 415.1 mV, against 378.4 to 415.4 mV unfolded. The bias start-up at slow is 2.93 µs (3.06 µs unfolded).

   Folding gives each device one mismatch draw, as the schematic does, in place of one a finger. The kit scales the threshold and mobility draws with the device's whole area, so both spread alike, but the draws differ: the limiter current's spread at typical over the same 20 seeds is 12.3% folded against 9.5% unfolded (the schematic gave 12.8%).

An unloaded input cell on the clock
   The kit inverter that stood for the controller's input cell on CLK had nothing on its output, which switched in picoseconds at each of the 1,750 clock edges of a load step. Half of all time points fell within 2 ns after a clock edge. In a 12 µs copy of the typical load step, leaving the cell out cut the CPU time from 79 to 46 seconds, and a 10 fF load on its output raised it to 95. CLK now carries the cell's pin capacitance from the kit's typical Liberty (sg13g2_inv_1, pin A, 2.87 fF), which took 50 seconds. PD, CMP and CHK keep the transistor cell, since they switch seldom. The whole typical load step then took 5.1 minutes. Vout stayed within 380.3 to 414.8 mV, and the mean Vout of each 15 µs load segment moved by at most 1 mV.

The power stage's own configuration ran the whole core bench
   signoff/power_core.toml judges one row, ION at 1/2 at the corner's Vin, but ran the 35.7 µs core bench at three corners, 4.4 minutes each. Its bench is now benches/core_half.sp, the same stage (benches/include/core_stage.spice) run to the end of the first window, 8.5 µs: 1.3 minutes at fast, with 37.53 µA where the whole bench gave 37.44 µA on the unfolded bias. signoff/sc_converter.toml still runs the whole core bench for its six rows.

A longest step of 10 ns in the core bench, in place of 2 ns, was tried and not kept: it saved 15% and moved ION at 1/2 and 1.2 V by 0.3%, where the fast corner stands 0.7% under its limit.

With all three, the whole ``make test`` of commit e8cbacc, in a clean clone with nothing beside it on an otherwise idle 8-core machine, took 22.7 minutes of wall time and 135.6 CPU minutes (commit 6d51b33, which only renames the folded netlists' variables, took 22.9 minutes and 139.2 CPU minutes with the same figures), counted by the shell of .ci/run over its children (362 CPU minutes for commit bcc8ebf). The run of commit 7ad8deb, with the threshold-over-R bias and the 1 Tohm shunts, took 21.7 minutes of wall time and 132.9 CPU minutes in the same way. By the run folders' times, summed over corners and samples: model 19.0 minutes, wake_up 15.5, load_step 15.0, efficiency 15.0, core 14.4, line_step 14.3, comparator 7.1, third 6.4, pd_pulse 6.0, model_only 4.0 and its fault 3.6, power_core's core_half 3.3, flow 2.4, iq 2.2, ilim 1.5, and each of the rest a minute or less. The runs of commits aa7165d and 32cc16e, which add the parked-stage bench idle_drift (1.6 and 2.0 CPU minutes over its three corners) and give the same figures, took 26.6 minutes and 164.0 CPU minutes, and 30.1 minutes and 186.4 CPU minutes. Every bench was slower in them, the comparator bench too, whose circuit did not change (9.7 and 11.3 minutes against 7.1), so most of the difference is the machine's, and the second run is over the aim of about 180 CPU minutes for that reason.

Current from VIN
----------------

``make breakdown`` measures where the input current goes. measure/breakdown.py writes a copy of the top level with a zero-volt meter in the VIN pin of every block and a copy of benches/efficiency.sp that simulates it and writes the meters' currents, both into build/breakdown, and the bench runs at fast and typical at 1.0 V. Each block's current is averaged over the efficiency bench's own window of whole ripple cycles, and the measurement fails if the blocks do not add up to the current from VIN within 1%. The table compares the first release (commit f540d6c, the PTAT bias and tails of eight bias units) with the present cell (commit aad8bc2, the threshold-over-R bias and tails of three limiter units on VLP), both at fast with the core, bias and nonoverlap generator extracted.

.. list-table:: Current from VIN at fast, 1.0 V and 6 uA (uA)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - f540d6c
     - aad8bc2
     - Change
   * - bias
     - 0.319
     - 0.318
     - -0.001
   * - main comparator
     - 0.599
     - 0.426
     - -0.173
   * - ladder
     - 0.049
     - 0.045
     - -0.004
   * - check comparator
     - 0.033
     - 0.027
     - -0.006
   * - nonoverlap generator
     - 0.283
     - 0.299
     - +0.016
   * - power stage
     - 3.833
     - 3.864
     - +0.031
   * - total from VIN
     - 5.117
     - 4.981
     - -0.136
   * - efficiency
     - 50.215%
     - 51.598%
     - +1.38 points

The blocks around the power stage take 0.167 uA less, almost all of it in the main comparator's tail. The power stage and the nonoverlap generator are unchanged, and their figures move with the bursts that fall into each run's window. At typical the present cell gave 53.81%, with 0.273 uA into the bias and 0.344 uA into the main comparator. The plan's 52% at fast needs about 38 nA less (design review R21). Halving MD's current source with MD at half its length would keep X and save about 35 nA at fast, but it halves the area of both devices, which the matching row cannot spare (bias notes, Matching), so it was not done.

The leakage sink on VOUT (power core notes) was measured the same way, with ``make breakdown`` at fast only, before and after it was added. The power stage took 3.864 uA before and 3.869 uA after, about the 4 nA from VIN that 8 nA out of VOUT costs at 1/2. The bias, the main comparator and the nonoverlap generator moved by under 2 nA. The ladder and the check comparator took 54 nA and 31 nA before and 9 nA and 11 nA after, because a ratio check fell inside the first run's window and not inside the second's, so the totals (4.994 and 4.933 uA, 51.46% and 52.10%) differ by the check and not by the sink.
