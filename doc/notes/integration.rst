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

Operating points found only by the transient fallback (open)
   In the load step, efficiency, wake-up and comparator benches ngspice reaches its operating point only through its transient fallback, which signoff notes. Every whole-circuit bench holds PD high for its first microsecond, so the nonoverlap latch and the controller start from a defined state before anything is judged, but the cause has not been traced yet.
