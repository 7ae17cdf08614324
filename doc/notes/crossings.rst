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

These figures come from one ``make crossings CROSSING_JOBS=2`` run on commit ba03529, with the power stage, bias and nonoverlap generator extracted and the comparator from its schematic. Each delay and hysteresis is the worst over the three Vref levels, and each row keeps its sign-off limit.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (limit)
     - slow_high
     - fast_low
     - fast_weak_passives
     - slow_strong_passives
   * - bias startup_us (at most 4)
     - 3.39
     - 2.61
     - **4.19, missed**
     - 2.62
   * - bias ramp_startup_us
     - 3.07
     - 0.67
     - 3.46
     - 2.88
   * - bias ilim_ua
     - 14.86
     - 14.55
     - 11.08
     - 18.88
   * - bias itail_na
     - 327
     - 304
     - 231
     - 415
   * - comparator delay_ns (at most 96)
     - 66.5
     - 49.9
     - 62.3
     - 71.1
   * - comparator hysteresis_mv (10 to 20)
     - 14.6 to 14.7
     - 11.9 to 12.0
     - 10.7 to 10.8
     - 13.8 to 14.9
   * - comparator offset_mv at 400 mV (design shift about -6)
     - -5.81
     - -6.68
     - -6.58
     - -5.91
   * - comparator iin_ua
     - 0.396
     - 0.417
     - 0.331
     - 0.469
   * - core ion_half_ua at the corner's Vin (at most 40)
     - 29.84
     - 23.76
     - 21.84
     - 25.20
   * - core ion_twothirds_ua at the corner's Vin (18 to 40)
     - 22.60
     - 22.09
     - **16.75, missed**
     - 28.16
   * - core ion_half_1v0_ua (at least 12)
     - 38.62
     - 29.16
     - 22.14
     - 37.80
   * - core ion_half_1v2_ua (at most 40)
     - 29.99
     - 30.74
     - 22.40
     - 39.92
   * - core ion_twothirds_1v2_ua (at most 40)
     - 22.65
     - 23.13
     - 16.87
     - 30.13
   * - core ion_third_ua at the corner's Vin (no row)
     - -1.99
     - -66.86
     - -2.17
     - -41.78

The bias sets ILIM as the VGS of MD over R5. At the sign-off corners the process of both moves together (fast transistors with low resistors at 70 C), and ILIM stays within 1.2%. At the crossings they move apart, and ILIM falls to 0.75 of nominal at fast_weak_passives and rises to 1.28 at slow_strong_passives. The former PTAT bias, run at these crossings on commit 253d3f9, was the other way round: it spread 0.81 to 1.22 of typical over the corners and stayed within 2% at the passive crossings, but missed ION at 1/2 and 1.2 V at fast_low (40.61 uA). The window of ION does not hold a spread of 0.75 to 1.28. The 1/2 rows at 1.2 V need ILIM at most 1.29 of nominal and the 2/3 row at least 0.81, so no choice of nominal ILIM meets both crossings, and a reference that follows neither the transistors nor the resistors would need a mirror from the multiplier again, which the matching row cannot take (bias notes, Matching).

Misses
------

Bias start-up at fast_weak_passives
   With ILIM and I0 both low, VLPM and with it VLB and VLC reach their levels slowly during the boost, and VLC enters its 10 mV band 4.19 us after the release. The tail current is within 10% of its final value 1.5 us after the release. The case is listed in signoff/pending.

ION at 2/3 at fast_weak_passives
   ILIM at 0.75 of nominal gives 16.75 uA at 2/3 against the 18 uA that the wake-up budget asks at slow. The wake-up bench itself was run at this crossing (``signoff sim benches/crossings.toml wake_up --corner fast_weak_passives --samples 0``, outside CI), and Vout settled 25.65 us after the release, within the 30 us of the wake-up row, where the sign-off corners give at most 18.91 us. The case is listed in signoff/pending.

ION at 1/2 and 1.2 V at slow_strong_passives
   It is met with 0.2% to spare (39.92 uA).

Negative ION at 1/3 and 0.9 V
   At 0.9 V, 1/3 of Vin is below the 400 mV that the bench holds on Vout, so the stage draws current from Vout (down to -66.9 uA at fast_low). No row judges ion_third_ua, and the ratio check keeps 1/3 out of use there, because its tap (0.9 Vin / 3) is then below any Vref in range.
