Nonoverlap generator
====================

The nonoverlap cell (cells/nonoverlap.sch) turns the controller's PHI into the two phases of the power stage. P1 is asserted while PHI is high and P2 while PHI is low, and a dead time of a few nanoseconds separates them. The loop gate, RUN and CMP, enters at the first gate, ahead of the dead-time logic, so the comparator stops the stage within its own delay plus about 2.5 ns. While the gate is low, both phases are low, and the stage resumes in the phase that PHI then holds.

Each phase request is a three-input NAND of the phase (PHI or its inverse), RUN and CMP. The two requests drive a cross-coupled NOR pair, and each NOR takes the far phase back from its buffered output through a chain of four long-channel inverters. Because the feedback is taken after the output buffers, the dead time holds at the outputs and not only inside the latch.

The schematic is drawn with wires in one band a phase, each with VIN above and VSS below. Labels stand on ports, on the rails between the bands and on the delayed phases d1 and d2, which cross the sheet. ``make schematics`` draws the picture below. xschem writes it as SVG, because it writes PNG only with a display, and rsvg-convert turns that into doc/schematics/nonoverlap.png.

.. image:: ../schematics/nonoverlap.png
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
     - 0.3 / 0.3 um, 0.5 um long
     - set the dead time

Results
-------

These figures come from the schematic with the power core as load, run in scratch decks outside the sign-off, with the earlier 1 um delay chains. The chains now have 0.5 um channels, which are tuned against the extraction (see Extraction), so on the schematic alone the dead time is shorter than in this table.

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

Layout
------

layout/nonoverlap.tcl draws the cell in Magic from the kit's sg13_lv_nmos and sg13_lv_pmos generators, and ``make layout`` runs it to write build/layout/nonoverlap.gds. Every wire is placed by the script. The schematic never carried estimated wire loads (no cap_cpara), so none were removed, and the 30 fF in the buffer sizing is the power core's load outside this cell.

Floorplan
~~~~~~~~~

The cell is one NMOS row under one PMOS row, cut into eleven stages. In each stage the NMOS and the PMOS have the same fingers and the same gate on each finger, so every gate column is one net from row to row. The series NMOS of a NAND3, the series PMOS of a NOR2 and the two inverters of a buffer or a delay pair share one diffusion. From the left the stages are the PHI inverter, the phase 1 half (NAND3, NOR2, buffer pair, two delay pairs) and the phase 2 half in the same order.

Source and drain terminals drop on Metal2 to Metal3 tracks below the NMOS row and above the PMOS row. Gates drop on Metal2 to 12 Metal3 tracks between the rows. A Metal4 riser joins the tracks of each output, and it stands over the output's first NMOS stripe, so the risers of one stage are a finger apart. The local nets (req, n and the delay taps) take turns on two gate tracks along the stages, and the script stops if two nets on one track would touch. VSS ties the substrate under the NMOS row and VIN ties the well above the PMOS row, each on a Metal1 rail.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Port
     - Layer
     - Place
   * - VIN, VSS
     - Metal1
     - well and substrate tie rails, labelled at the left edge
   * - PHI, RUN, CMP
     - Metal3
     - gate tracks at the left edge
   * - P1, P1B, P2, P2B
     - Metal3
     - gate tracks at the right edge

The cell is 34.3 by 16.5 um, and signoff reports an area of 565.8 um2.

Matching
~~~~~~~~

The cell has no mirror, pair or replica, and the schematic has no dummies, so none are drawn. The two halves are the same stages in the same orientation, so the two phases see the same devices and the same local wiring. P1 and P1B cross the phase 2 half to reach the right edge, which gives P1 10.9 fF of wiring against 7.7 fF on P2. This is small beside the core's load on each phase.

Extraction
~~~~~~~~~~

The extraction is capacitance only and holds 101.8 fF of wiring. The largest couplings are between tracks that run the whole width and between neighbouring gate columns, which cross the whole gate channel.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Nets
     - Coupling
     - Where
   * - RUN, CMP
     - 7.1 fF
     - adjacent input tracks over both halves
   * - d1, req2b
     - 3.1 fF
     - gate columns of the phase 2 NOR2
   * - n1, P1B and n2, P2B
     - 3.0 fF
     - gate columns of the buffer pairs
   * - P1, P1B
     - 2.2 fF
     - buffer pair and the output tracks

The wiring lengthens the dead time, because the delay chains drive only two gates of 0.3 by 1 um at each node and every node now also carries a riser of about 15 um and a gate column of about 8 um. The wiring at the chain nodes accounts for 2.3 ns of the 2.7 ns that the typical dead time grows by. A scratch deck with 30 fF on each output, run with ``signoff sim`` on the schematic and on the extraction, gives these dead times (P2 falling to P1 rising, at half the supply). On the extraction P1 falling to P2 rising is 0.1 to 0.3 ns shorter.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - schematic
     - 4.2 ns
     - 2.9 ns
     - 2.1 ns
   * - extracted
     - 8.2 ns
     - 5.4 ns
     - 3.7 ns

The longer dead time cost about 2% of ION at 2/3 and slow, so the delay chains were retuned against the extraction. With 0.5 um channels in place of 1 um, the same deck gives these dead times (P2 falling to P1 rising, then P1 falling to P2 rising):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist, 0.5 um chains
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - schematic
     - 2.3 ns
     - 1.4 ns
     - 0.9 ns
   * - extracted
     - 5.0, 4.8 ns
     - 2.9, 2.9 ns
     - 1.8, 1.8 ns

Channels of 0.4 um gave 4.5, 2.6 and 1.6 ns on the extraction, and 0.5 um was kept for the margin at fast. Since then the whole-circuit benches of signoff/sc_converter.toml simulate the drawn generator as Magic extracts it.

Checks
~~~~~~

Run ``make layout extracted``, then ``signoff run signoff/power_core.toml --only drc,lvs,pex -j 1``. DRC (the kit's KLayout deck), LVS and pex pass on nonoverlap and power_core, and bias is noted as not laid out.

Design failures
---------------

Dead time under 1 ns
   The first delay chains had two stages with 0.5 um channels, which gave 0.7 ns at typical and 1.1 ns at slow. Four stages with 1 um channels now give 2.6 ns at typical and 3.7 ns at slow.

Metal3 area on short tracks
   The first layout had 14 M3.d errors. A track that joins one riser to one drop under the same stage is 0.45 um long, 0.135 um2 against the 0.144 um2 minimum. Tracks shorter than 0.6 um are now drawn 0.6 um long about their middle.

P1 next to P1B
   With the output tracks in the order P1B, P1, P2B, P2 the extraction gave 7.1 fF between P1 and P1B, which switch at the same time in opposite directions. P2B now lies between them, which left 4.1 fF, and 2.2 fF once the risers were moved apart (below).

Dead time doubled by the delay chain wiring
   The first extraction gave 6.5 ns of dead time at typical against 2.9 ns on the schematic. The two risers of each delay pair stood 0.6 um apart over 18 um, and consecutive chain nodes, which switch in opposite directions, had 3.5 fF between them. The risers now stand over their own drain stripes, 2.8 um apart, which brings that coupling to 0.6 fF and the dead time to 5.4 ns. Sharing the local gate tracks took the gate channel from 15 tracks to 12, which changed the dead time by less than 0.1 ns. The remaining growth comes from the chain nodes' capacitance to the supplies and from each inverter's input-to-output coupling inside its delay pair (1.6 fF between P1 and d1_1), which moving the risers into the gaps between stages did not reduce. The chains now have 0.5 um channels, which bring the extracted dead time back to about the schematic figure of the 1 um chains (see Extraction).
