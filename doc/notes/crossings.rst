Crossings
=========

The sign-off corners move process, supply and temperature together (slow is ss at 0.9 V and 0 C, fast is ff at 1.2 V and 70 C). The crossings pull them apart, so that each block is also seen where a slow device meets a high supply, a fast device meets a low one, or the passives sit at the opposite end from the transistors. ``make crossings`` runs the shortest bench of each block once at each crossing and writes everything it prints to build/crossings.log. It fails if a run fails or a row is missed, and it is not part of ``make test``.

The configuration is benches/crossings.toml. It includes signoff/sc_converter.toml, so the benches, rows and limits are the sign-off's own, and adds four corners:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 18 18

   * - Corner
     - MOS
     - Vin (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
     - Crossing
   * - slow_high
     - ss
     - 1.2
     - 0
     - wcs
     - slow and cold at high supply
   * - fast_low
     - ff
     - 0.9
     - 70
     - bcs
     - fast and hot at low supply
   * - fast_weak_passives
     - ff
     - 1.2
     - 70
     - wcs
     - passives against transistors
   * - slow_strong_passives
     - ss
     - 0.9
     - 0
     - bcs
     - passives against transistors

The file lies outside signoff/ because CI runs every configuration there. Mismatch rows are left out (``--samples 0``), since the offset row is stated at typical and 1.0 V. You can run the target with ``make -j1 crossings CROSSING_JOBS=1`` on a busy machine.

Benches
-------

The bias cell runs benches/bias.sp, the comparator benches/comparator.sp and the power stage benches/core.sp. The comparator bench holds three comparators with Vref at 350, 400 and 500 mV, so every crossing covers both ends of the Vref range. The core bench holds Vout at 400 mV and steps Vin from the corner's value to 1.0 V and then 1.2 V, so its 1.0 and 1.2 V figures differ from the sign-off corners only in temperature, models and the Vin history before them. The ladder has no bench of its own, and its only runs are the whole-circuit benches, so it was not run at the crossings.

Results
-------

These figures come from one ``make crossings`` run on the schematic, on the cells of commit 253d3f9 (2,741 CPU seconds on a shared machine). Each delay and hysteresis is the worst over the three Vref levels, and each row keeps its sign-off limit.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (limit)
     - slow_high
     - fast_low
     - fast_weak_passives
     - slow_strong_passives
   * - bias startup_us (at most 4)
     - 2.76
     - 2.83
     - 3.31
     - 2.85
   * - bias ramp_startup_us
     - 2.44
     - 3.03
     - 1.65
     - 3.16
   * - bias ilim_ua
     - 12.51
     - 17.45
     - 14.77
     - 15.00
   * - bias itail_na
     - 331
     - 490
     - 404
     - 402
   * - comparator delay_ns (at most 96)
     - 71.2
     - 42.3
     - 50.0
     - 73.9
   * - comparator hysteresis_mv (10 to 20, stretch)
     - 14.7 to 14.7
     - 14.2 to 14.2
     - 13.3 to 13.3
     - 14.0 to 14.8
   * - comparator offset_mv at 400 mV (design shift about -6)
     - -5.80
     - -6.87
     - -6.78
     - -5.89
   * - comparator iin_ua
     - 0.400
     - 0.643
     - 0.545
     - 0.466
   * - core ion_half_ua at the corner's Vin (at most 40)
     - 24.63
     - 27.81
     - 29.70
     - 22.55
   * - core ion_twothirds_ua at the corner's Vin (18 to 40)
     - 18.88
     - 27.15
     - 22.80
     - 22.87
   * - core ion_half_1v0_ua (at least 12)
     - 20.62
     - 37.09
     - 25.03
     - 31.99
   * - core ion_half_1v2_ua (at most 40)
     - 26.43
     - **40.61, missed**
     - 31.30
     - 34.44
   * - core ion_twothirds_1v2_ua (at most 40)
     - 19.35
     - 29.77
     - 22.97
     - 25.16
   * - core ion_third_ua at the corner's Vin (no row)
     - -2.31
     - -67.83
     - -2.18
     - -41.90

Every row but one was met. The comparator's worst delay, 73.9 ns at slow_strong_passives and Vref 500 mV, stays under the 85.3 ns of the slow corner. The slow_high case is the narrowest of the ION rows, 18.88 uA against the 18 uA floor at 2/3.

Misses
------

ION at 1/2 and 1.2 V at fast_low
   The core bench gave 40.61 uA at ff and 70 C, against 39.32 uA at the fast corner, whose only other difference is Vin before the window (0.9 V for the first 17.7 us here, 1.2 V there). The limiter bias most likely still carries the earlier Vin about 5 us after the last Vin step, through the slow VLC node (R4 with 1 pF to VIN), but this was not traced. The case is not mended yet, because the bias cell is being reworked for matching, and it stays listed until the reworked cell has been run through ``make crossings`` again. The core bench alone was run again at fast_low on the stacked replica and the extracted core, before the drivers' tracks were spaced and M12 was widened (``signoff sim benches/crossings.toml core --corner fast_low --samples 0``). It gave 40.01 uA, still over 40, with 27.40 uA at 1/2 and 26.63 uA at 2/3 at the corner's Vin, 36.45 uA at 1/2 and 1.0 V, and 29.40 uA at 2/3 and 1.2 V. The present M12 adds about 0.5% to each.

Negative ION at 1/3 and 0.9 V
   At 0.9 V, 1/3 of Vin is below the 400 mV that the bench holds on Vout, so the stage draws current from Vout (down to -67.8 uA at fast_low). No row judges ion_third_ua, and the ratio check keeps 1/3 out of use there, because its tap (0.9 Vin / 3) is then below any Vref in range.
