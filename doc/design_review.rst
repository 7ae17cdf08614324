Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and ran no simulation. Each fault below was shown with its failing case and fixed in the plan, and no limit was eased. A second reading of the plan gave the cases R1 to R5, which were taken into the first transistor cut. A review of the first transistor circuit gave R6 to R8, each with its run. After R6 to R8 were repaired, a reviewer who had only the specification and the changed design worked concrete cases through it and ran them on the extracted core, which gave R9 to R14. The runs of R9 to R14 were scratch decks and copies of the sign-off configuration outside the project. A review of the complete design gave R15 to R22, and a reading of the second-phase plan against the built design gave R23 to R27. The Fix column says which cases are repaired, and every case that is not stands in signoff/pending.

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
     - Repaired. The replica is a stack of 64 limiter units (8 by 8), and a threshold-over-R reference (the VGS of a long NMOS over an rppd resistor) drives its current, 0.1 µA at every corner, straight through it, with no mirror between. The PTAT beta multiplier only biases that NMOS. The row ilim_mismatch holds sigma over mean to 3%, and gives 2.65% over 20 samples and 2.46% over 60 on the extracted bias (bias notes, Matching). Five earlier attempts with the multiplier as the reference gave 3.5 to 13.9%.
     - ilim_mismatch (20 samples at every corner, extracted bias)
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
     - Repaired with R7. ILIM no longer falls at slow (14.76 µA nominal), and over 20 samples at slow it spans 14.22 to 15.74 µA, so ION at 2/3 and 0.9 V is 21.7 µA nominal on the extracted core.
     - ilim at slow with 20 samples, and wake_up at slow with the sample of lowest ILIM (seed 9, outside CI): 19.31 µs against 18.91 µs nominal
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
     - Repaired with R7. ILIM at fast is 14.78 µA nominal and at most 15.82 µA over 20 samples, and ION at 1/2 and 1.2 V is at most 30.9 µA nominal over the corners, so the highest sample gives about 33.1 µA in proportion.
     - ilim at fast with 20 samples (extracted bias), and the core bench at every corner; the core bench was not run on a sample
   * - R15
     - The model's agreement row compares only the mean Vout at Vref 400 mV, which the trip points set, so a model with ILIM halved (error 4.45 mV, lowest Vout 362.8 mV), switch resistances five times larger, flying capacitors halved or a comparator delay of 150 ns still agrees within 5 mV.
     - High
     - Not repaired. Own rows that compare the model's lowest and highest Vout and its mean in each load segment with the transistors at every corner, with a planted model fault that only they catch.
     - listed in signoff/pending
   * - R16
     - The logic bench passes a controller that ignores the 1/2 tap check at 2/3, one whose idle window allows 80 running quarters instead of 48, and one that steps down in the middle of a cycle, because its reference reads the controller's own sampled CMP.
     - High
     - Not repaired. A reference of the step rules in the bench that reads CMP and CHK itself, with cases at each rule's boundary and the three slips as planted patches.
     - listed in signoff/pending
   * - R17
     - The model takes the plate loads, the discharge resistance, the check comparator's figures and limiter B as typed numbers, and the logic bench runs it with typical figures of an older commit.
     - Medium
     - Not repaired. Each parameter from a block run or the extraction at the corner that runs.
     - listed in signoff/pending
   * - R18
     - The kit's Liberty files stop at 1.08 V while VLOGIC falls to 0.9 V, the hold slack of 0.078 ns is under the flow's 0.1 ns margin, and recovery and removal of the reset are not counted.
     - Medium
     - Not repaired. Hold slack of at least 0.1 ns, recovery and removal counted, and a recorded transistor-level run of the routed netlist at slow, 0.9 V and 0 C.
     - listed in signoff/pending
   * - R19
     - CMP and CHK reach the controller through one flop each, whose MTBF rests on a regeneration run that CI never repeats.
     - Medium
     - Not repaired. Two flops for each input.
     - listed in signoff/pending
   * - R20
     - The drawn bias and nonoverlap generator have no row on themselves alone; signoff/power_core.toml judges only ION at 1/2 on the core's bench.
     - Low
     - Not repaired. A configuration of kind analog for each, with one row on the block alone and its real loads.
     - listed in signoff/pending
   * - R21
     - The efficiency at fast was 50.215% against 50%, 22 nA of input current, while runs of one deck spread by 1.1 points.
     - High
     - Partly repaired. The comparator tails now carry a flat 0.31 µA instead of 0.50 µA at fast, and the bias, comparators, ladder and nonoverlap generator draw 1.12 µA from VIN at fast against 1.28 µA before (``make breakdown`` on commits f540d6c and aad8bc2), which takes the efficiency at fast from 50.2% to 51.6% on the extracted core and bias. The plan's 52% needs 38 nA less, and is not reached.
     - efficiency at fast, and ``make breakdown`` (block by block current from VIN, bias notes); listed in signoff/pending
   * - R22
     - The power stage bench loaded VBP with a copy of the comparator tail that had drifted from the comparator's own.
     - Low
     - Repaired. Every bench's tail copy is checked against the comparator's M4 by a unit test, which fails on a drifted copy (tests/cases/tail_copy_drifted.sp).
     - tests/test_tail_copies.py in ``make unit``
   * - R23
     - Wider PMOS in D to G (the repair of R9) add about 40 nA at fast, against the 22 nA of margin that R21 found.
     - High
     - Not repaired, because R9 is not. The added width must switch only at 2/3, and every new load is measured at fast first.
     - listed in signoff/pending
   * - R24
     - A step-down decision that expires within four quarters (the repair of R11) cancels most step downs at typical and 6 µA, and the return to 1/2 comes after the efficiency window.
     - High
     - Not repaired, because R11 is not. The decision must be kept until the next cycle boundary and CHK read again there.
     - listed in signoff/pending
   * - R25
     - The planned monitor's guard and long path ignore the ripple of Vout, so a test at the top of the ripple passes while the load fails at the valley, and the level steps straight back up.
     - High
     - Not built. Tests launch on the rise of CMP, and the guard and K are sized with the remaining fall of Vout at each corner.
     - listed in signoff/pending with the monitor
   * - R26
     - A well or gate that follows the higher terminal does not stop the backward flow through A and B in P1, and at Vref 500 mV the load alone takes Vout to about 453 to 461 mV before the specified step up.
     - High
     - Not repaired. A clocked comparator opens A or B while its top plate is above VIN in P1, and drop_high is recorded with this arithmetic.
     - drop_high and drop_low, listed in signoff/pending
   * - R27
     - A whole-circuit monitor run through three steps down costs 35 to 66 CPU minutes at slow, past signoff's 30-minute time-out.
     - Medium
     - Not built. The transistor bench stops at 60 µs with one step down, and the full descent runs on the model and in a recorded make target.
     - listed in signoff/pending with the monitor
   * - R28
     - Parked at no load on fast silicon, leakage of the open A, B, F and G lifts VOUT past 430 mV in 4 ms.
     - High
     - Repaired. A PMOS sink at zero VSG in its own VOUT well, twice F and G's PMOS.
     - idle_drift_vout_max
