Nonoverlap generator
====================

The nonoverlap cell (cells/nonoverlap.sch) turns the controller's PHI into the two phases of the power stage. P1 is asserted while PHI is high and P2 while PHI is low, and a dead time of a few nanoseconds separates them. The loop gate, RUN and CMP, enters at the first gate, ahead of the dead-time logic, so the comparator stops the stage within its own delay plus about 2.5 ns. While the gate is low, both phases are low, and the stage resumes in the phase that PHI then holds.

Each phase request is a three-input NAND of the phase (PHI or its inverse), RUN and CMP. The two requests drive a cross-coupled NOR pair, and each NOR takes the far phase back from its buffered output through a chain of four long-channel inverters. Because the feedback is taken after the output buffers, the dead time holds at the outputs and not only inside the latch.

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
     - cell supply and ground
   * - PHI
     - in
     - divider phase from a controller output cell, high selects P1
   * - RUN
     - in
     - stage enable from a controller output cell
   * - CMP
     - in
     - main comparator output, high while charge is needed
   * - P1, P1B
     - out
     - phase 1 and its complement
   * - P2, P2B
     - out
     - phase 2 and its complement

Sizes
-----

Every device is sg13_lv at 0.13 um unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Devices
     - NMOS / PMOS width
     - Reason
   * - PHI inverter
     - 0.3 / 0.6 um
     - one gate load
   * - request NAND3
     - 0.6 / 0.5 um
     - three NMOS in series at twice the width
   * - NOR2
     - 0.3 / 1 um
     - two PMOS in series
   * - output buffers
     - 0.6 / 1.2 um
     - nine driver inputs and wiring, about 30 fF per phase
   * - delay chains, four stages each
     - 0.3 / 0.3 um, 1 um long
     - set the dead time

Results
-------

These figures come from the schematic with the power core as load, run in scratch decks outside the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - dead time at the switch gates
     - 3.5 ns
     - 2.5 ns
     - 1.8 ns
   * - CMP falling to the switch NMOS gate falling
     - 2.4 ns
     - 1.3 ns
     - 0.7 ns

In power-down (RUN and CMP low) the generator leaks 29 nA at the fast corner. Together with the drivers, the generator draws 1.0 uA from VIN at typical when the stage switches every cycle. At 6 uA load the stage runs about a fifth of the time, which gives about 0.2 uA.

Design failures
---------------

Dead time under 1 ns
   The first delay chains had two stages with 0.5 um channels, which gave 0.7 ns at typical and 1.1 ns at slow. Four stages with 1 um channels now give 2.6 ns at typical and 3.7 ns at slow.
