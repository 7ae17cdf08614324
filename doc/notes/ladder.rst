Ladder
======

The ladder (cells/ladder.sch) gives the check comparator a fixed fraction of VIN, so that the controller can tell whether a ratio can hold the output. Twenty equal rhigh units of 100 kohm form one divider from a PMOS header to VSS, with a tap after 11 units (half, 0.45 of VIN) and one after 14 units (third, 0.30 of VIN). While EN is high the header conducts and the divider draws 0.5 uA at 1 V. While EN is low the header is off and the divider draws only leakage.

A transmission gate on each tap connects it to TAP. SEL high selects half and SEL low selects third. Each gate is a few tens of kohm, which is small beside the 500 kohm source resistance of a tap. Wire loads of 5 fF on each tap and 10 fF on TAP stand for the routes.

The schematic is drawn with wires, VIN at the top and VSS at the bottom, the divider as one column from the header down. Labels stand only on ports. ``make schematics`` draws the picture below. xschem writes it as SVG, because it writes PNG only with a display, and rsvg-convert turns that into doc/schematics/ladder.png.

.. image:: ../schematics/ladder.png
   :width: 60%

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
   * - EN
     - in
     - high turns the divider on
   * - SEL
     - in
     - high selects the 0.45 tap, low the 0.30 tap
   * - TAP
     - out
     - selected tap, to the check comparator
