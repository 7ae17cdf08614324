# sc_converter datasheet

sc_converter is a switched-capacitor step-down converter for IHP SG13G2. It takes a 0.9 to 1.2 V cell and regulates a rail of 350 to 500 mV, set by an outside reference, for a subthreshold load of up to 9 µA. At Vref 400 mV it holds VOUT within ±30 mV over the whole load and input range. It has a power-down pin and a defined wake-up, and it needs a 10.4 MHz clock.

The power stage has nine switches and two 100 pF flying capacitors, and it moves charge into a 400 pF output capacitor at a ratio of 1/3, 1/2 or 2/3. A hysteretic comparator compares VOUT with VREF and gates the stage's two-phase clock directly, so the stage runs only while VOUT is low. A resistor ladder on VIN and a second comparator tell the controller which ratio can hold the output. The input switches are PMOS current limiters with static gates, so the charge of a pulse is set by the bias current and not by the supply or the process corner. That current is 15 µA a limiter at every corner, with 2.5% sigma over mean under mismatch.

## Block diagram

```
 VIN ─┬──────────────┬────────────────────────────────┬──────────────────────────┐
      │              │                                │                          │
 PD ─►bias ─VLP────►comparator (main) ◄─ VOUT, VREF   ladder ─TAP─► comparator (check) ◄─ VREF
      │  └───┐       │ CMP ──────────┐                ▲ CHECK, TAPSEL            │ CHK
      │      │       ▼               │                │                          ▼
 CLK ─┼──────┼──► controller (SystemVerilog)  ────────┴──────────────────────────┘
      │      │       │ PHI, RUN      │       │ EN1[A..I], EN2[A..I], DISCH
      │      │       ▼               ▼       ▼
      │      │    nonoverlap (gate = RUN and CMP) ─P1,P1B,P2,P2B─► power_core ─► VOUT ─┬─ COUT 400 pF
      │      └─ VLP, VLC ───────────────────────────────────────► (limiters A, B)      └─ load 0 to 9 µA
 VSS ─┴── common ground
```

| Block | Contents |
|---|---|
| bias | the VGS of a long NMOS over an rppd resistor drives 0.1 µA through a cascoded replica of one limiter unit, which gives the limiter and comparator tail gate VLP; a weak-inversion beta multiplier with a start-up branch biases that NMOS and the cascode level VLC; a timed boost charges VLP and VLC at start-up |
| comparator | PMOS input pair in weak inversion with a cross-coupled load and built-in hysteresis, used twice (main and check) |
| ladder | rhigh divider with taps at 0.45 and 0.30 of VIN, switched on only during a check |
| nonoverlap | gating by RUN and CMP, then two non-overlapping phases P1 and P2 with their complements |
| power_core | nine switch drivers, switches A to I with the limiters of A and B, the flying capacitors CF1 and CF2, the output discharge and a leakage sink on VOUT (drawn) |
| controller | ratio choice, phase table, wake-up sequence and ratio changes, synthesisable SystemVerilog |

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | cell, 0.9 to 1.2 V |
| VSS | ground | |
| VOUT | output | Vref within the band, 0 to 9 µA; pulled to ground in power-down and during the wake-up wait |
| VREF | input | 350 to 500 mV, high impedance (the benches drive it through 10 kΩ) |
| PD | input | power-down, high is off, 0 or VIN levels |
| CLK | input | 10.4 MHz clock (96.15 ns period, one quarter of a switching cycle) |
| VLOGIC | supply | the controller's standard cells, equal to VIN; not counted in the input current |

## Operating conditions

| Quantity | Range |
|---|---|
| VIN | 0.9 to 1.2 V |
| Temperature | 0 to 70 °C |
| VREF | 350 to 500 mV |
| Load | 0 to 9 µA, drawn by a subthreshold circuit whose current falls with VOUT |
| CLK | 10.4 MHz, edges of about 1 ns |

## Operation

While PD is high every switch is open, the bias and both comparators are off, and VOUT is held at ground. When PD falls, the controller waits 48 clock periods (4.6 µs) for the bias to start, then checks the 1/3 and 1/2 taps of the ladder against VREF, 8 periods each, and starts the stage at the lowest ratio whose tap is above VREF. From VOUT at 0 V with a 9 µA load, VOUT enters the band within 30 µs and stays there.

In regulation the stage runs only while VOUT is below the comparator's lower trip point, and each burst lifts VOUT above the upper trip point. Between bursts every switch is open, and a small PMOS sink in the power stage takes the leakage of the open switches out of VOUT, so that at no load VOUT falls to the lower trip point and does not drift above the band on fast, hot silicon. The sink draws about 8 nA from VOUT at fast (ff, 70 °C) and about 0.2 nA at typical (scratch runs of the extracted core and of the device alone, outside the sign-off). The ratio steps up after four cycles in a row in which the stage ran throughout, and it steps down after a window of 128 clock periods in which it ran for at most 48, when the next lower tap passes a check. After a step down from 2/3 the flying capacitors are lifted by a staged precharge before the 1/2 set is loaded, so the step causes no dip.

## Results

The table is signoff's table of the sign-off run that the README names, with a column that gives the netlist behind each row. Transistor figures come from ngspice at the three corners of the specification (typical tt, 1.0 V, 27 °C; slow ss, 0.9 V, 0 °C; fast ff, 1.2 V, 70 °C), where a row sets its own VIN the corner's is replaced. In the whole-circuit benches the power stage, the bias cell and the nonoverlap generator are the drawn layouts as Magic extracts them (capacitance only, with each transistor's fingers folded into one multi-finger device), and the comparators and the ladder are schematics with estimated wire loads. signoff prints "met on the schematic" for every row of this configuration because some blocks are schematics; the Netlist column says which. Model figures come from the real-number model with its parameters taken from block runs at the same corner.

<!-- results: generated by doc/make_datasheet.py from a sign-off run; do not edit by hand -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Load step 0, 6, 9, 6 uA for 15 us each, Vref 400 mV, Vin 1.0 V: highest Vout | at most 0.43 | 0.41669 | V | slow vdd=1.0 | 0.41165 | 0.41669 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Load step 0, 6, 9, 6 uA for 15 us each, Vref 400 mV, Vin 1.0 V: lowest Vout | at least 0.37 | 0.38003 | V | slow vdd=1.0 | 0.38003 | 0.3805 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Load step at the typical corner: highest Vout | at most 0.43 | 0.41644 | V | typical vdd=1.0 | 0.41644 | 0.41644 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Load step at the typical corner: lowest Vout | at least 0.37 | 0.3805 | V | typical vdd=1.0 | 0.3805 | 0.3805 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Line step 1.2, 0.9, 1.2 V at 6 uA: highest Vout | at most 0.44 | 0.41263 | V | fast | 0.41014 | 0.41263 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Line step 1.2, 0.9, 1.2 V at 6 uA: lowest Vout | at least 0.365 | 0.38075 | V | fast | 0.38075 | 0.38151 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Efficiency at Vin 1.0 V, Vout 400 mV, 6 uA, every transistor block counted | at least 50 | 51.625 | % | fast vdd=1.0 | 51.625 | 55.852 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| From power-down release, Vout from 0 V, 9 uA: time after which Vout stays within 370 to 430 mV | at most 30 | 18.907 | us | slow | 15.929 | 18.907 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Input current in power-down, ladder off | at most 500 | 113.47 | nA | fast vdd=1.2 | 113.47 | 113.47 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Input current in regulation at no load | at most 1.2 | 0.62133 | uA | typical vdd=1.0 | 0.62133 | 0.62133 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Comparator trip-point offset, untrimmed, fixed-seed mismatch at Vin 1.0 V | at most 3 | 2.392 | mV | typical vdd=1.0, sigma of 40 samples | 2.392 | 2.392 | met on the schematic | schematic |
| Comparator delay, input stepped 20 mV beyond each trip point | at most 96 | 83.178 | ns | slow | 50.147 | 83.178 | met on the schematic | schematic |
| Bias start-up: from power-down release until the comparator tail current is within 10% of its final value and VLP within 10 mV of its own | at most 4 | 3.1894 | us | fast | 2.5038 | 3.1894 | met | extracted bias |
| Mean Vout of the real-number model against the transistors on the load-step bench | at most 5 | 2.3569 | mV | slow vdd=1.0 | 1.4442 | 2.3569 | met on the schematic | model, against the transistor load step |
| Self-checking controller bench around the model: failed checks | at most 0 | 0 |  | typical | 0 | 0 | met | RTL in Icarus, around the model |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met | RTL in Icarus |
| Controller after the stock OpenROAD flow: worst setup slack at the slow and fast corners | at least 0 | 75.614 | ns | typical | 75.614 | 75.614 | met | controller routed by the stock OpenROAD flow |
| Controller after the stock OpenROAD flow: worst hold slack at the slow and fast corners | at least 0 | 0.0779 | ns | typical | 0.0779 | 0.0779 | met | controller routed by the stock OpenROAD flow |
| Controller after the stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | typical | 0 | 0 | met | controller routed by the stock OpenROAD flow |
| Efficiency at the typical corner, stretch | at least 65 | 55.228 | % | typical vdd=1.0 | 55.228 | 55.228 | missed on the schematic (stretch) | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Vout ripple peak to peak at Vin 1.0 V and 6 uA, stretch | at most 30 | 33.097 | mV | slow vdd=1.0 | 28.508 | 33.097 | missed on the schematic (stretch) | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Comparator hysteresis, about 15 mV | at least 10, at most 20 | 12.16 | mV | fast | 12.16 | 16.082 | met on the schematic (stretch) | schematic |
| Model only: largest distance of Vout from Vref on the load-step stimulus at Vref 350 mV | at most 30 | 18.2 | mV | typical vdd=1.0 | 16.081 | 18.2 | met on the schematic (stretch) | model |
| Model only: largest distance of Vout from Vref on the load-step stimulus at Vref 500 mV | at most 30 | 15.728 | mV | fast vdd=1.0 | 14.857 | 15.728 | met on the schematic (stretch) | model |
| Power stage alone: ION at 1/2 and the corner's Vin, at most 40 uA so the overshoot leaves room for offset | at most 40 | 29.84 | uA | fast | 21.877 | 29.84 | met | extracted power_core, bias and nonoverlap |
| Power stage alone: ION at 2/3 and the corner's Vin | at most 40 | 22.796 | uA | fast | 21.731 | 22.796 | met | extracted power_core, bias and nonoverlap |
| Power stage alone: ION at 1/2 and Vin 1.2 V | at most 40 | 30.94 | uA | typical | 30.239 | 30.94 | met | extracted power_core, bias and nonoverlap |
| Power stage alone: ION at 2/3 and Vin 1.2 V, where an NMOS beside the limiter would bypass it | at most 40 | 23.387 | uA | typical | 22.865 | 23.387 | met | extracted power_core, bias and nonoverlap |
| Power stage alone: ION at 2/3 and the corner's Vin, at least 18 uA for the wake-up with 9 uA in 30 us | at least 18 | 21.731 | uA | slow | 21.731 | 22.796 | met | extracted power_core, bias and nonoverlap |
| Power stage alone: ION at 1/2 and Vin 1.0 V, at least 12 uA so the idle window returns the stage to 1/2 at 6 uA | at least 12 | 29.151 | uA | slow | 29.151 | 29.469 | met | extracted power_core, bias and nonoverlap |
| Limiter current of one power-stage limiter under fixed-seed mismatch: sigma over mean, at most 0.03 (3%) | at most 0.03 | 0.026477 |  | typical, sigma/mean of 20 samples | 0.026477 | 0.026477 | met | extracted bias, limiter devices of the bench |
| After a 1 us power-down pulse at 2/3 and 40 us at no load, 9 uA again: lowest Vout | at least 0.37 | 0.37851 | V | typical vdd=1.2 | 0.37851 | 0.37851 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| After a 1 us power-down pulse at 2/3 and 40 us at no load, 9 uA again: highest Vout | at most 0.43 | 0.41054 | V | typical vdd=1.2 | 0.41054 | 0.41054 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Vref 350 mV, Vin 1.2 V, two steps down to 1/3 at 3 uA, then 9 uA: lowest Vout, band Vref - 30 mV | at least 0.32 | 0.33082 | V | typical vdd=1.2 | 0.33082 | 0.33082 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Vref 350 mV, Vin 1.2 V, two steps down to 1/3 at 3 uA, then 9 uA: highest Vout, band Vref + 30 mV | at most 0.38 | 0.35721 | V | typical vdd=1.2 | 0.35721 | 0.35721 | met on the schematic | extracted power_core, bias and nonoverlap; comparators and ladder schematic |
| Stage parked at 1/2 between bursts, no load, from Vout 410 mV: highest Vout over 100 ms | at most 0.43 | 0.41 | V | typical | 0.41 | 0.41 | met on the schematic | extracted power_core, bias and nonoverlap; main comparator schematic |
| Model on the load-step stimulus at Vref 400 mV and the corner's Vin: longest time from Vout crossing the upper trip point until the stage stops, at most 110 ns | at most 110 | 71.039 | ns | slow | 50.614 | 71.039 | met on the schematic | model, with block runs of extracted cells |
<!-- end of results -->

## Curves

The plots are drawn by `make datasheet` (doc/make_datasheet.py) from the waveforms of the sign-off run and from the model's records, and each names its source at its foot.

![Load step at the three corners](datasheet/load_step.png)

![Line step at the three corners](datasheet/line_step.png)

![Wake-up at the three corners](datasheet/wake_up.png)

![Efficiency against load, model](datasheet/efficiency_load.png)

![Layout of the power stage](power_core_layout.png)

The layout plot is drawn by `make plot` from the GDS of layout/power_core.tcl. CF1 and CF2 are the two arrays of 80 MIM units above and below the centre row of drivers and switches.

## Integration

Hold PD high until VIN is valid. PD is the controller's only reset, and a controller that leaves reset before VIN is up can start in any state.

Keep CLK running whenever PD is low. The controller's outputs are registers, so a clock that stops leaves the stage parked in one phase. The loop still gates that phase with CMP, but no charge moves between the phases, so once the flying capacitors have settled the load alone discharges the output capacitor (30 mV in about 1.3 µs at 9 µA, by arithmetic on 400 pF). When the clock restarts, the controller goes on from where it stopped, and the logic bench checks that regulation returns after a 10 µs stop at 1/2 (the model, not the transistors).

The 400 pF output capacitor is part of the IP's top level, as 48 MIM units of 74.5 by 74.5 µm, each under the 5,625 µm² that rule MIM.g allows one device.

The IP holds about 403,000 µm² of MIM capacitor (the output capacitor, the flying capacitors and the bias), 2.3 times the 174,800 µm² per chip that the PDK's recommended rule MIM.gR allows. Plan the chip's MIM budget for it.

## Limits of use

A fast fall of VIN can take VOUT below the band at the ends of the Vref range, because the stage waits four full cycles before it steps up, and until then the top plates sit above VIN in P1 and A and B conduct backwards. With VIN falling from 1.2 to 0.9 V in 1 µs, the transistor runs at typical on the schematic (`make ranges`) gave:

| Vref | Load | Ratio before the drop | Lowest VOUT | Band limit |
|---|---|---|---|---|
| 500 mV | 6 µA | 1/2 | 436.2 mV | 470 mV |
| 350 mV | 3 µA | 1/3 | 302.9 mV | 320 mV |

The model's records (`make records`, doc/records/model_cases.csv, model) give 433.3 to 438.8 mV at Vref 500 mV and 295.4 to 315.6 mV at Vref 350 mV over the three corners. At Vref 400 mV the same drop stays within the band at every corner (the line-step row).

On slow silicon at 0 °C the stage cannot hold Vref above about 470 mV with VIN at 0.9 V. At Vref 500 mV it carries 6.3 µA at 2/3, so with 9 µA VOUT settles at about 482 mV, set by the switches' headroom. From 0.95 V of VIN it carries 16.5 µA at 500 mV.

A step-down decision is kept until the stage next runs, so a fall of VIN after the check at no load can take VOUT to 433.5 mV at Vref 500 mV and typical when the load returns.

The limiter current of A and B is 15 µA at every corner of the specification and varies by 2.5% (sigma over mean of 60 fixed-seed mismatch samples at typical, drawn bias; 2.65% over the 20 samples of the sign-off). It follows the threshold of an NMOS over an rppd resistor, so where the transistors and the resistors fall at opposite process corners it moves more: 0.75 of nominal with fast transistors, resistors at their high corner and 70 °C, and 1.28 with slow transistors, resistors at their low corner and 0 °C (`make crossings`, extracted). In the first case the stage carries 16.75 µA at 2/3 against the 18 µA planned for the wake-up at slow, VOUT still settles 25.65 µs after the release with 9 µA (against 30 µs), and the bias takes 4.19 µs to start against 4 µs.

No noise figure is given. ngspice's devices are silent in transient, and no .noise estimate of the clocked loop was made.
