Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and ran no simulation. Each fault below was shown with its failing case and fixed in the plan, and no limit was eased. A second reading of the plan gave the cases R1 to R5, which were taken into the first transistor cut. A review of the first transistor circuit gave R6 to R8, each with its run. After R6 to R8 were repaired, a reviewer who had only the specification and the changed design worked concrete cases through it and ran them on the extracted core, which gave R9 to R14. The runs of R9 to R14 were scratch decks and copies of the sign-off configuration outside the project, and none of these cases is repaired yet.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - After every wake-up the ramp steps the stage up to 2/3, and at 6 µA a pause never lasts 128 quarters, so the stage stays at 2/3 and efficiency falls to 48% (45% at fast).
     - High
     - The idle window is 128 quarters in which at most 48 ran, so the stage returns to 1/2 at 6 µA.
     - efficiency, measured after the return to 1/2 on a bench that starts at power-down release
   * - DR2
     - Switching the limiter gates to VLP pumps gate charge into VLP and starves ILIM, so the slow wake-up fails.
     - High
     - Each limiter gate stays at VLP in every phase, and a separate PMOS in series is switched.
     - core bench at slow and fast with the clock running, bias_start_up waits for VLP, wake_up at slow
   * - DR3
     - The NMOS half of a transmission gate at VIN bypasses the limiter at 2/3, fast, 1.2 V, so ION reaches 45 to 70 µA and Vout 447 mV.
     - High
     - A and B are a PMOS limiter in series with a PMOS switch, with nothing in parallel.
     - core bench prints ION at 2/3 and 1.2 V at every corner, wake_up at fast
   * - DR4
     - A step down from 2/3 to 1/2 shares flying capacitors at Vout/2 with the output, so Vout falls to 352 to 366 mV at fast.
     - High
     - The flying capacitors are precharged with P1 alone before P2 is enabled (staged as in R5).
     - load_step, whose 0 µA segment passes through the step down at every corner
   * - DR5
     - The ILIM window is narrower than the reference spread, and with a 200 ns latency the overshoot leaves no room for offset.
     - High
     - CMP gates the nonoverlap generator directly, so the latency is about 106 ns and Vmax about 420 mV.
     - load_step_vout_max at fast, comparator_delay
   * - DR6
     - The wake-up budget left out the charge drawn during the wait and the flying capacitors, and an ideal 9 µA source pulls Vout below ground.
     - High
     - Every bench loads the rail with a kit NMOS sink fed by the bench current, and the budget counts the flying capacitors.
     - wake_up at slow
   * - DR7
     - The decision nodes of the cross-coupled load swing only to 0.2 to 0.35 V, which a plain inverter on VIN never reads, so CMP never changes.
     - High
     - A differential-to-single-ended stage drives the output inverter.
     - comparator delay and hysteresis at every corner, and the band rows
   * - DR8
     - A step up from 1/2 to 2/3 dumps the surplus of the capacitor stack into the output, up to 42 mV settled.
     - Medium
     - The step up happens below the upper trip point, and the direct gate stops the dump within the loop latency.
     - line_step at slow and typical, whose 0.9 V segment forces the step up
   * - R1
     - A short power-down pulse at 2/3 leaves Vout near 400 mV, the wake-up starts at 1/2 without a precharge, and charge sharing later pulls Vout to about 347 mV.
     - High
     - VOUT is pulled to ground through an NMOS while PD is high and during the wake-up wait (DISCH), so every wake-up starts from 0 V as tested.
     - pd_pulse, a 1 µs power-down pulse at 2/3 with 9 µA again 40 µs later, at typical and 1.2 V
   * - R2
     - At Vref 350 mV and Vin 1.2 V a second step down to 1/3 can cut the loop-gated precharge short, and a later load pulls Vout to about 305 mV. No bench runs 1/3.
     - High
     - No idle window is counted and no step-down check runs until the precharge and the CF1-alone stage have ended.
     - third, two steps down to 1/3 at Vref 350 mV, Vin 1.2 V and 3 µA, then 9 µA, at typical
   * - R3
     - At Vref 500 mV, slow, 0 C and 0.9 V the pair and its tail share 0.4 V, so a pair sized for 400 mV can starve its tail.
     - High
     - The comparator input range is 350 to 500 mV.
     - comparator bench prints the delay at 350, 400 and 500 mV at every corner
   * - R4
     - With PD tied low the controller is never reset, and its registers may start in an undefined or unused state.
     - Medium
     - PD must be held high until VIN is valid, which the port table states, and every unused register code returns to the wake-up sequence.
     - every whole-circuit bench starts with PD high; the reset test is on the pending list
   * - R5
     - A fixed precharge of 16 quarters overfills the flying capacitors at fast to 525 mV and Vout bumps towards 442 mV, while 12 quarters underfill at slow.
     - High
     - Six precharge cycles, then P2 on CF1 alone until CMP next falls, then the whole 1/2 set.
     - load_step at fast and slow passes through the step down
   * - R6
     - At Vref 500 mV and 6 µA, or at 1/3 with Vref 350 mV and 3 µA, a drop of Vin from 1.2 to 0.9 V leaves the stage at a ratio that cannot reach Vref, and A and B conduct backwards until the step up, so Vout falls to 436 mV (against 470) or 303 mV (against 320).
     - High
     - The step-up rule is kept. The backward flow is not stopped yet, because a series diode costs the headroom of the 2/3 limiters and a running tap check costs the efficiency at fast. Without it the low end would hold about 324 mV, and the high end still falls to about 453 mV on the load alone.
     - drop_high and drop_low at typical (``make ranges``), both missed and listed in signoff/pending
   * - R7
     - ILIM is a 150:1 mirror of one 0.5 µm² replica PMOS. Over 20 fixed-seed mismatch samples at typical it spreads from 11.1 to 21.1 µA (sigma over mean 15.5%), while the corner window of ION has under 2% left, so at 2 sigma low the wake-up at slow takes about 40 µs.
     - High
     - The replica is a stack of 64 limiter units (8 by 8), and the row ilim_mismatch holds sigma over mean to 3%. The row is still missed at 12.8% after three recorded attempts, because the beta multiplier that sets I0 gives most of the spread and a larger multiplier starts too slowly. Meeting it needs a larger I0 with the comparator tails scaled down.
     - ilim_mismatch (20 samples at typical, missed and listed in signoff/pending), and wake_up at slow and load_step at fast with the samples of lowest and highest ILIM (seeds 3 and 6, outside CI): 35.8 µs against 30 (missed, listed) and 383.8 to 412.8 mV (met)
   * - R8
     - The output capacitor is four cap_cmim of 258 by 258 µm, above the 5,625 µm² that the kit's rule MIM.g allows a MIM device.
     - Medium
     - The output capacitor is 48 units of 74.5 by 74.5 µm (5,550 µm² each), 400.2 pF against 399.5 pF before.
     - the top-level netlist, spice/sc_converter.spice
   * - R9
     - At slow, 0.9 V and Vref 500 mV the stage sits at 2/3 and carries only 6.3 µA at 500 mV (17.5 µA at 450 mV), because the PMOS of the transmission gates D to G, with their bulk at VIN, have 0.5 to 0.6 V of drive and 0.3 to 0.4 V of body bias. The wake-up at 9 µA ends at 482.3 mV, 17.7 mV under Vref and set by the headroom, and takes 30.05 µs.
     - High
     - Not repaired. Those PMOS need a well that follows the higher of their terminals and four times their width, which gave 15.9 µA at 500 mV on the schematic core. Until then Vref above about 470 mV needs Vin of at least 0.95 V on slow, cold silicon (README, limits of use).
     - core bench at 2/3 with Vout held at 450 to 500 mV, and wake_up at slow with Vref 500 mV, both extracted; listed in signoff/pending
   * - R10
     - The wake-up at slow misses 30 µs for parts whose ILIM at slow is under about 10.5 to 10.7 µA. Over 20 mismatch samples at slow ILIM spans 9.97 to 17.28 µA (sigma over mean 13.8%), so about 10 to 13% of parts fail, an estimate from a fit through two whole-circuit runs (23.1 µs at 12.25 µA, 33.9 µs at 10.18 µA).
     - High
     - Not repaired. It needs the ILIM spread of R7 closed, or more limiter current during the wake-up alone.
     - ilim at slow with 20 samples, and wake_up at slow with R1 of the bias lengthened for a low I0, extracted core; listed in signoff/pending with R7
   * - R11
     - The controller keeps a step-down decision with no time-out. At Vref 500 mV the stage at 2/3 and no load passes the check of the lower tap at 1.2 V, Vin then falls to 0.9 V, and the load's return carries out the 12 µs old decision: Vout falls from 505.1 to 433.5 mV and stays under 470 mV for 3.2 µs at typical.
     - High
     - Not repaired. A step-down decision must expire when no wrap carries it out within a few quarters of the check, or CHK must be sampled again at the wrap.
     - whole-circuit run at typical with the Vin drop at 40 µs and 6 µA from 45 µs, extracted core; listed in signoff/pending for the logic bench
   * - R12
     - Under mismatch at slow, 0.9 V and Vref 500 mV the comparator delay reaches 102.3 ns (seed 24) and 96.8 ns (seed 5) against 96 ns, because the tail has only about 25 mV of VSD there. The delay row is judged without mismatch.
     - Medium
     - Repaired by turning the second stage's mirror (comparator notes, design failures), which puts the slower mirror path on the rising edge of OUT. Over the same 40 seeds at slow and 0.9 V the delay spans 62.2 to 89.5 ns, seed 24 82.6 ns and seed 5 80.4 ns.
     - comparator bench at slow, 0.9 V, with 40 samples (``signoff sim signoff/sc_converter.toml comparator --corner slow --samples 40 --at vdd=0.9``), schematic comparator, drawn bias folded
   * - R13
     - The IP holds 402,918 µm² of MIM (output capacitor, flying capacitors and bias), 2.3 times the 174,800 µm² that the PDK's recommended rule MIM.gR allows a chip.
     - Low
     - The area and the excess are stated for the integrator (README, limits of use). The top level is not drawn, so no run checks it.
     - arithmetic from the netlists, not simulated
   * - R14
     - The ION rows at fast are met only without mismatch. Over 20 samples at fast ILIM spans 15.39 to 23.56 µA, and 11 samples lie above the 18.69 µA at which ION at 1/2 and 1.2 V reaches 40 µA in proportion.
     - Low
     - Not repaired. The ION window needs the ILIM spread of R7 closed.
     - ilim at fast with 20 samples (schematic bias); the core bench was not run on a sample; listed in signoff/pending
