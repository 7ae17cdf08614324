Bias
====

The bias cell (cells/bias.sch) is a weak-inversion beta multiplier on an rppd resistor. The reference diode M3 and the device M4, eight such units with its bulk at VSS, carry the same current, so the resistor drop is UT ln 8 and I0 = UT ln 8 / R. With R = 1.16 Mohm this gives 50 nA at typical, which is PTAT over rppd: 0.82 of typical at slow and 1.27 at fast. A PMOS bias unit (4 um wide, 1 um long, 50 nA) closes the loop, and its gate is VBP. Each comparator tail is eight of these units.

VLP is the gate and drain of one limiter unit (1 um wide, 1 um long) that carries IREP = 0.1 uA, two units of the NMOS reference. A power-stage limiter of 150 such units then carries 15 uA at typical. A 1 pF MIM capacitor holds VLP to VIN. The K-unit device M4 and the IREP sink each have an NMOS cascode whose gate VC is two stacked VGS, so that their drains sit near the VDS of the reference diode. Without the cascodes, NMOS DIBL in weak inversion raises IREP by about 50%.

On release of PD the start-up node ST, armed high during power-down, pulls VBP down through a 40 um long device that limits the pull to a few I0, and a four-unit NMOS from NB disarms ST as soon as current flows. On a supply ramp with PD low, a 24 fF MIM from VIN arms ST instead. The limiter gates and the decoupling capacitor (about 2.6 pF on VLP) would take several microseconds to slew at IREP, so a timer holds BOOST high for 1 to 2 us after the bias starts. During BOOST, 11 more limiter units join the replica together with 11 x IREP of sink, at the same current density, so VLP moves at 1.2 uA towards its own final value and stays there when the boost ends. The timer is one bias unit charging 254 fF into a NOR with PD.

In power-down (PD high) VBP and VLP are clamped to VIN, NB and VC to VSS, and the timer is reset. Minimum-size NMOS switches driven by PDB open the two cascoded branches, because the wide long-channel NMOS leak several nanoamperes each at 70 C even with their gates at VSS.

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
   * - bias units (loop, VC, timer)
     - PMOS 4 / 1 um, VC branch 1 / 1 um
     - W/L 4 keeps the tails in weak inversion
   * - cascodes and VC diodes
     - NMOS 4 / 1 um, diodes 1 / 4 um
     - VDS of M4 and of the IREP sink near that of M3
   * - IREP sink
     - NMOS 4 / 2 um, 2 fingers
     - two units, 0.1 uA
   * - replica
     - PMOS 1 / 1 um
     - limiter unit
   * - VLP decoupling
     - cap_cmim 26 x 26 um
     - 1 pF to VIN
   * - start-up pull and limiter
     - NMOS 0.15 / 0.13 um and 0.15 / 40 um
     - a few I0, no path in power-down
   * - boost units and sink
     - PMOS 11 / 1 um, 11 fingers, NMOS 44 / 2 um, 22 fingers
     - 11 x IREP at the replica density
   * - timer capacitor
     - cap_cmim 13 x 13 um
     - 254 fF, boost ends 1 to 2 us after start
   * - clamps, switches and gates
     - minimum length
     - minimum-length devices leak least here

Results
-------

These figures come from benches/bias.sp on the schematic, run with ``signoff sim signoff/sc_converter.toml bias --corner typical,slow,fast``. The bench loads VBP with two comparator tails (one probed) and VLP with two limiters of 150 units whose drains sit at 0.6 VIN. startup_us counts from PD crossing VIN/2 until the probed tail current stays within 10% of its final value and VLP within 10 mV of its own. ramp_startup_us counts from a 2 us supply ramp reaching 90% of VIN, with PD low.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow, 0.9 V
     - Typical, 1.0 V
     - Fast, 1.2 V
   * - startup_us (limit 4 us)
     - 1.41
     - 1.03
     - 0.85
   * - ramp_startup_us
     - 1.85
     - 0.70
     - 1.71
   * - iin_ua, bias with replica
     - 0.174
     - 0.219
     - 0.305
   * - itail_na, one tail of 8 units
     - 327
     - 402
     - 502
   * - ilim_ua, one limiter of 150 units
     - 12.0
     - 15.2
     - 19.8
   * - vlp_mv
     - 491
     - 648
     - 920
   * - pd_na, power-down current
     - 0.01
     - 0.15
     - 4.6

The tail current follows the PTAT ratio of 0.83 and 1.26 within 2%. ILIM spreads a little wider (0.79 and 1.30), because the limiters in the bench sit at a VSD of 0.4 VIN while the replica sits at its own VSG. One crossing was run outside the sign-off, in a scratch deck with the fast models at 70 C and 0.9 V: startup_us was 2.15 and ramp_startup_us 3.03. No mismatch run was made on the bias.

Design failures
---------------

IREP 50% above its target
   The IREP sink sat at the VDS of VLP (0.65 V) and the reference diode at 0.17 V, and weak-inversion NMOS DIBL at 2 um gave 150 nA instead of 100 nA. Both the sink and M4 now have a cascode from the two-VGS gate VC.

Power-down current of 24 nA at the fast corner
   The cascoded branches of M4 and of the IREP sink still leaked 11 nA and 8 nA at 70 C with their gates at VSS. A minimum-size NMOS switch driven by PDB in series with each branch brings the cell to 4.6 nA.

VLP settling after 4 us
   With the replica alone, 2.6 pF on VLP slews at 0.1 uA, and the small-signal time constant C nUT / IREP is about 1 us. The timed boost now moves VLP at 1.2 uA.

VLP 40 to 75 mV below its final value after a sensed pull-down
   A pull-down that stopped when a sense unit outran a reference current reacted about 50 ns late, and its reference was still inflated by the start-up overshoot, so VLP ended low and crawled back with the 1 us time constant. It was replaced by the boost at equal current density, which needs no threshold.

Bias current 40 times its final value during start-up
   A minimum-length start-up pull injected several microamperes into the PMOS diode. The 40 um long limiter in series now keeps the overshoot small.

8 uA drawn while the timer crosses the NOR threshold
   The slowly rising timer node held a minimum-length NOR half on at the fast corner. The devices on that input are now 1 um long.
