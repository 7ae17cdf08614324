Real-number model
=================

The model (model/sc_model.sv) joins the controller's own RTL (rtl/controller.sv, instance ``controller``) to a real-number plant of the analog side (model/sc_plant.sv, instance ``plant``). It runs in Icarus Verilog (``iverilog -g2012``). Every block figure of the plant comes from a block run at the same corner, so the model follows the transistors from corner to corner without any fitting to the whole circuit. Every figure in this note is labelled model, schematic or extracted, and names the run that made it.

Plant
-----

The plant keeps its own time and advances in steps of at most 1 ns while any switch is closed and 10 ns while the stage is parked. A clock that stops therefore leaves the stage parked in its phase while the load drains COUT. Each step solves the charge balance of five nodes, the top and bottom plates of CF1 and CF2 (T1, B1, T2, B2) and VOUT, by backward Euler:

.. math::

   C \frac{v_{n+1} - v_n}{\Delta t} + G\, v_{n+1} = i_{lim}(v_{n+1}) - i_{load}(v_{n+1})

C holds CF1 and CF2 between their plates, COUT on VOUT and the extracted plate loads to VSS (91 fF on each top plate, 576 fF on each bottom plate, 73 fF on VOUT, from the power stage notes). G holds the closed switches C to I, each a resistance from the block run, and the discharge switch (1 kohm) while PD or DISCH is high. A switch X is closed while (P1 and EN1X) or (P2 and EN2X), with the phase table that the controller drives. The limiters A and B are current sources from VIN into T1 and T2, each a table of current against headroom VIN - T from the block run. The table runs from 0.6 V of headroom, where the limiter is saturated, through the triode region to 0.2 V of backward flow, so the model also shows the stage taking charge back into VIN after a fast fall of VIN. The limiter and load currents are linearised about the last step.

The main comparator switches CMP high when VOUT falls below Vref + offset - hysteresis/2 and low when it rises above Vref + offset + hysteresis/2, each after its own delay from the interpolated crossing. The offset includes the designed shift of about -6 mV. When ACTIVE rises the comparator starts from its balance point. The check comparator compares the selected tap (tap_half or tap_third times VIN) with Vref, with the same offset, hysteresis and delays, and starts from its balance point whenever CHECK rises.

The nonoverlap generator is modelled by its gate delay (CMP falling to the phase falling), its resume delay (CMP rising to the phase rising) and its dead time, so a phase rises only after the other has been low for the dead time. The load sink draws iload_ua times a ratio that falls with VOUT, from the block run, so that the load vanishes as VOUT falls.

The input current counts the limiter currents, the quiescent current (bias, main comparator, and the ladder with the check comparator while CHECK is high) and the driver charge at every rising P1. ``iin_ua`` is its mean over the last quarter (96.15 ns). The plant also keeps ``charge_in_pc``, ``charge_out_pc``, ``energy_in_pj`` and ``energy_out_pj`` from time zero, and ``latency_ns``, the time of the last stop from VOUT crossing the upper trip point until both phases are low and gated off.

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - pd
     - in
     - power-down, discharges VOUT and holds the quiescent current at zero
   * - vin, vref
     - in, real
     - input and reference, V
   * - iload_ua
     - in, real
     - current asked of the load sink, uA
   * - phi, run, check, tapsel, active, disch, en1, en2
     - in
     - the controller's outputs, en1 and en2 with switch A in bit 8
   * - cmp, chk
     - out
     - main and check comparators
   * - vout
     - out, real
     - V
   * - iin_ua
     - out, real
     - mean input current over the last quarter, uA

``sc_model`` has the ports clk, pd, vin, vref, iload_ua and vout. A testbench reaches the controller's registers as ``dut.controller.NAME`` and the plant's variables as ``dut.plant.NAME``.

Parameters
~~~~~~~~~~

Every parameter is a real variable whose default is the typical figure at VIN 1.0 V and VOUT 400 mV, and a plusarg of the same name overrides it (for example ``+ilim_ua=13.3 +cmp_delay_ns=60``). ``cmp_delay_ns`` sets both comparator delays, and ``cmp_rise_delay_ns`` and ``cmp_fall_delay_ns`` set one each. ``ilim_ua`` scales both limiter tables so that stack A carries ILIM at 0.3 V of headroom.

.. list-table::
   :header-rows: 1
   :widths: 28 30 14 14 14

   * - Parameter
     - Source
     - Slow
     - Typical
     - Fast
   * - ilim_ua (limiter_a_4_ua)
     - stack A at 0.3 V of headroom
     - 13.32
     - 16.16
     - 19.12
   * - limiter_a_12_ua
     - stack A at 0.04 V of headroom
     - 8.66
     - 9.88
     - 10.83
   * - limiter_a_15_ua
     - stack A at 0.05 V of backward flow
     - -25.0
     - -26.6
     - -27.1
   * - r_d_kohm to r_g_kohm
     - transmission gates at 400 mV
     - 0.550
     - 0.429
     - 0.380
   * - r_h_kohm, r_i_kohm
     - NMOS switches at ground
     - 0.483
     - 0.450
     - 0.448
   * - r_c_low_kohm, r_c_high_kohm
     - C at Vout/2 and (VIN + Vout)/2
     - 0.512, 2.81
     - 0.464, 1.71
     - 0.462, 1.11
   * - cmp_offset_mv
     - trip centre against Vref, 400 mV
     - -5.78
     - -6.23
     - -6.88
   * - hysteresis_mv
     - 400 mV
     - 14.65
     - 16.99
     - 14.25
   * - cmp_rise_delay_ns, cmp_fall_delay_ns
     - 20 mV steps, 400 mV
     - 59.6, 72.5
     - 44.6, 53.8
     - 35.3, 42.1
   * - cout_pf, cfly_pf
     - 48 and 80 MIM units
     - 440.1, 109.8
     - 400.2, 99.9
     - 360.3, 90.0
   * - comparator_ua, bias_ua, ladder_ua
     - supply currents
     - 0.391, 0.226, 0.341
     - 0.506, 0.232, 0.453
     - 0.654, 0.297, 0.669

The model bench also passes the dead time (3.1 ns at typical), the gate delays (about 1 ns), the driver charge (0.88 pC a cycle at typical), the tap ratios (0.4497 and 0.2998), the load sink ratio at eight levels (1.055 at 400 mV) and the switch resistances and comparator figures at 350 and 500 mV for the runs at those levels. The figures of the table come from the model bench at VIN 1.0 V (``signoff sim signoff/sc_converter.toml model --corner typical,slow,fast --at vdd=1.0``, commit b528ad8), on the extracted power stage and the schematic bias, comparator, ladder and nonoverlap. They are block figures (schematic and extracted), not model results.

Block runs
----------

benches/model_core.sp is a short deck of the power stage (extracted), the bias, the nonoverlap generator, the ladder with the check comparator as its load, the load sink and one MIM unit of each capacitor. Ideal sources hold VOUT and the four plates of the flying capacitors (through the extraction's node names, xcore.t1 and so on), and each switch is measured alone in a window of 150 ns with its node 10 mV above and then below its neighbour. The limiter stacks are stepped through 18 headrooms of 200 ns each. Then the phase generator switches the 1/2 set for eight cycles with the plates held, which gives the dead time and, from VIN less its static current, the driver charge a cycle, and CMP is pulsed low for the gate delays. measure/model_core.py writes the stimulus of every window into the run folder, so the same schedule sets the sources and reads the figures. The deck runs for 16.5 us in about 45 CPU seconds.

The comparator block run is benches/comparator.sp unchanged, read by measure/model.py for the trip centre, hysteresis and both delays at 350, 400 and 500 mV.

Model bench
-----------

The command bench ``model`` of signoff/sc_converter.toml runs ``python3 -m measure.model`` at each corner with VIN 1.0 V. It runs both block runs, then the model on the load-step stimulus of benches/load_step.sp (PD released at 1 us, the 10.4 MHz clock, 0, 6, 9 and 6 uA from 39 us, 84 us in all) at Vref 400, 350 and 500 mV, and then benches/load_step.sp itself on transistors. Every deck takes the corner's header and netlist from signoff and runs in the bench's own folder with one thread, and the bench fails on any ngspice error, a step that became too small, a controller library that did not load or a model run that did not finish.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model against transistors, extracted core)
     - Slow
     - Typical
     - Fast
   * - mean Vout 24 to 84 us, transistors (mV)
     - 399.12
     - 399.54
     - 398.42
   * - mean Vout 24 to 84 us, model (mV)
     - 397.36
     - 397.81
     - 397.02
   * - mean_error_mv (limit 5)
     - 1.76
     - 1.73
     - 1.40
   * - vref350_error_mv, model (stretch, at most 30)
     - 17.35
     - 19.66
     - 19.62
   * - vref500_error_mv, model (stretch, at most 30)
     - 14.67
     - 16.22
     - 15.59
   * - CPU of the bench (minutes)
     - 10.77
     - 10.26
     - 9.59

The table is from ``signoff sim signoff/sc_converter.toml model --corner typical,slow,fast --at vdd=1.0`` at commit b528ad8, with three corners at once beside another run of three, so the CPU times are about 10% above those of the same corners run alone (9.10, 9.85 and 8.34 minutes at commit c943653, whose model gave the same Vout). The row model_agreement is met at every corner. Most of the difference is in the first 15 us at no load, where VOUT stays where the last burst of the wake-up left it, 406.7 mV in the model against 410.5 mV on transistors at typical (403.4 against 409.6 at slow, 404.8 against 407.0 at fast). Over the three loaded segments the model's means lie 0.2 to 1.9 mV below the transistors'. The transistor load step takes about 8 of the CPU minutes, the block runs about 1 and the three model runs about 20 seconds.

Loop latency and the planted fault
----------------------------------

The command bench ``model_only`` runs the same block runs and the model at the corner's own VIN, without the transistor load step, in about 1.2 CPU minutes. Its figure ``loop_latency_ns`` is the longest time in the model's load step at Vref 400 mV from VOUT crossing the upper trip point until the stage stops. The own row model_loop_latency holds it to the plan's budget of 110 ns.

The second entry of the comparator tail fault, comparator_tail_starved_model, applies tests/faults/comparator_tail_starved.patch and fails that row. These figures come from ``signoff sim signoff/sc_converter.toml model_only --corner typical,slow,fast`` on the clean tree and on a patched copy after ``make netlists`` (schematic comparator, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, model
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - loop_latency_ns, clean (limit 110)
     - 75.2
     - 54.7
     - 42.7
   * - loop_latency_ns, patched
     - 349.0
     - 186.6
     - 102.3
   * - highest Vout at Vref 400 mV, clean (mV)
     - 404.9
     - 409.5
     - 410.1
   * - highest Vout at Vref 400 mV, patched (mV)
     - 412.7
     - 418.3
     - 416.0

The patched run misses the row at slow and typical. At fast the starved comparator still stops the stage within 102 ns. No regulation figure of the model catches the fault: with the starved tail the overshoot grows by only 6 to 9 mV, because the charge of the P2 dump already in flight sets most of it, and the hysteresis shrinks to 12.0, 12.7 and 6.0 mV. Every Vout figure of the patched model stays inside the 370 to 430 mV band.

Records
-------

``make records`` runs ``signoff sim benches/records.toml records`` at the three corners with the block runs at VIN 1.0 V, and then writes doc/records/model_cases.csv and doc/records/model_efficiency.csv. It is not part of ``make test`` and takes about 4 CPU minutes a corner. Note that the line drops use block figures taken at VIN 1.0 V over VIN 1.2 to 0.9 V, where ILIM moves by a few percent.

.. list-table:: Line drops and load steps, model, commit b528ad8
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case, model
     - Slow
     - Typical
     - Fast
   * - Vref 350 mV, 3 uA at 1/3, VIN 1.2 to 0.9 V in 1 us: lowest Vout (band 320)
     - 302.0
     - 315.6
     - 295.4
   * - Vref 500 mV, 6 uA at 1/2, VIN 1.2 to 0.9 V in 1 us: lowest Vout (band 470)
     - 433.3
     - 438.8
     - 437.4
   * - load step at Vref 350 mV: lowest and highest Vout
     - 332.6, 359.6
     - 330.3, 356.9
     - 330.4, 359.7
   * - load step at Vref 500 mV: lowest and highest Vout
     - 485.3, 505.9
     - 483.8, 505.7
     - 484.4, 504.7

Both line drops miss their band at every corner in the model, as they do on transistors at typical (302.9 and 436.2 mV, ``make ranges``, schematic). The model's drop_low at typical lies 12.7 mV above the transistors'.

.. list-table:: Efficiency at VIN 1.0 V and Vref 400 mV, model, commit b528ad8 (%)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Load (uA)
     - Slow
     - Typical
     - Fast
   * - 0.5
     - 14.6
     - 15.0
     - 14.2
   * - 3
     - 43.4
     - 42.6
     - 39.5
   * - 6
     - 53.9
     - 53.5
     - 49.6
   * - 7
     - 55.2
     - 54.9
     - 51.8
   * - 8
     - 42.3 at 2/3
     - 43.1 at 2/3
     - 53.4
   * - 9
     - 42.7 at 2/3
     - 43.8 at 2/3
     - 54.9

The efficiency is taken from 5 us after the stage reaches the ratio it holds to the end of a 120 us run, over at least 20 us. At 6 uA the transistors give 53.6% at typical and 50.9% at fast (efficiency bench, extracted core). At 8 and 9 uA the stage runs more than 48 of every 128 quarters at 2/3 at slow and typical, so the idle window never opens and the stage stays at 2/3.

Limits of use
-------------

The model has no mismatch and no noise. Each switch resistance is taken at one node voltage for each Vref, and C is interpolated between its two. The limiter tables and every block figure are taken at VIN 1.0 V. The model bench compares one figure with the transistors, the mean Vout on the load step, and the records are not compared with transistor runs except where this note says so.

Design notes
------------

Icarus stopped on a port named before
   ``before`` is a keyword of SystemVerilog (constraint ordering), so a task argument of that name was a syntax error. The arguments are now previous and present.

Loop latency read as 1 ns
   The first latency took both phases low as the stop, and a crossing just before a phase change then ended in the dead time, which read 0.9 ns. The stop now also needs both gated phase requests low.

The comparator run read as failed
   benches/comparator.sp stops its run to place the steps and resumes it, and ngspice logs "tran simulation interrupted" at the stop. The bench took that line for a failure, and it is no longer one of the fatal lines.

Efficiency record stopped at 8 uA
   At slow and 8 uA the stage never returned to 1/2, and the record stopped with an error. The efficiency is now taken at the ratio held at the end, and the ratio is written beside it.
