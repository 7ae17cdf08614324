# goascale sc_converter

sc_converter is a switched-capacitor step-down converter for IHP SG13G2. It regulates a 350 to 500 mV rail, set by an outside reference, from a 0.9 to 1.2 V cell, and holds 400 mV within ±30 mV under a 0 to 9 µA load. It is meant to power the subthreshold controller of a wearable or implantable sensor chip, and it has a power-down pin and a defined wake-up.

A power stage of nine switches and two 100 pF flying capacitors moves charge into a 400 pF output capacitor at a gain ratio of 1/3, 1/2 or 2/3. A hysteretic comparator compares VOUT with VREF and gates the stage's two-phase clock directly, so the stage runs only while VOUT is low. A resistor ladder on VIN and a second comparator tell the controller which ratio can hold the output. The input switches A and B are each a cascoded PMOS current limiter with static gates (VLP and VLC from the bias) in series with a switch, so the current of a pulse is set by the bias and not by the supply or the corner. The stage regulates the valley of the ripple, and each cycle lifts VOUT above the upper trip point, so the comparator's trip points are placed about 6 mV below VREF by design to centre the ripple on VREF.

```
 VIN ─┬──────────────┬────────────────────────────────┬──────────────────────────┐
      │              │                                │                          │
 PD ─►bias ─VBP────►comparator (main) ◄─ VOUT, VREF   ladder ─TAP─► comparator (check) ◄─ VREF
      │  └───┐       │ CMP ──────────┐                ▲ CHECK, TAPSEL            │ CHK
      │      │       ▼               │                │                          ▼
 CLK ─┼──────┼──► controller (SystemVerilog, d_cosim) ┴──────────────────────────┘
      │      │       │ PHI, RUN      │       │ EN1[A..I], EN2[A..I], DISCH
      │      │       ▼               ▼       ▼
      │      │    nonoverlap (gate = RUN and CMP) ─P1,P1B,P2,P2B─► power_core ─► VOUT ─┬─ COUT 400 pF
      │      └─ VLP, VLC ───────────────────────────────────────► (limiters A, B)      └─ load 0 to 9 µA
 VSS ─┴── common ground
```

## Results

The table below is the spec/table.md (build/signoff/sc_converter/spec/table.md) of one `make test` run (signoff 1.6c) on a clean clone of commit d1b5d01, at the corners of the locked limits (typical tt, 1.0 V, 27 C; slow ss, 0.9 V, 0 C; fast ff, 1.2 V, 70 C). Worst is the worst value over the corners that the row names. The whole-circuit benches and the power stage bench simulate the drawn power stage as Magic extracts it, with capacitance only, and every other block from its xschem schematic. signoff prints "met on the schematic" for every row of this configuration, because some blocks in each bench are schematics, and the Netlist column says which. The rows after the stretch rows are the project's own: the power stage alone, the ILIM mismatch, and two mode changes at Vin 1.2 V. The model, the controller's logic bench, its reset test and the flow are not built yet, so their rows are not measured and stand in signoff/pending, with the ILIM mismatch row, which is missed.

The power stage's own configuration, signoff/power_core.toml, gave SIGNOFF PASS in the same run: zero DRC errors, an LVS match and extraction for power_core, bias and nonoverlap, its row ION at 1/2 (at most 40 µA) on extracted cells only, and its layout fault. The converter's configuration gave SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Load step 0, 6, 9, 6 uA for 15 us each, Vref 400 mV, Vin 1.0 V: highest Vout | at most 0.43 | 0.415 | V | typical vdd=1.0 | 0.40794 | 0.415 | met on the schematic | extracted core, other blocks schematic |
| Load step 0, 6, 9, 6 uA for 15 us each, Vref 400 mV, Vin 1.0 V: lowest Vout | at least 0.37 | 0.37927 | V | fast vdd=1.0 | 0.37927 | 0.38275 | met on the schematic | extracted core, other blocks schematic |
| Load step at the typical corner: highest Vout | at most 0.43 | 0.415 | V | typical vdd=1.0 | 0.415 | 0.415 | met on the schematic | extracted core, other blocks schematic |
| Load step at the typical corner: lowest Vout | at least 0.37 | 0.38107 | V | typical vdd=1.0 | 0.38107 | 0.38107 | met on the schematic | extracted core, other blocks schematic |
| Line step 1.2, 0.9, 1.2 V at 6 uA: highest Vout | at most 0.44 | 0.41208 | V | typical | 0.40954 | 0.41208 | met on the schematic | extracted core, other blocks schematic |
| Line step 1.2, 0.9, 1.2 V at 6 uA: lowest Vout | at least 0.365 | 0.37932 | V | fast | 0.37932 | 0.38395 | met on the schematic | extracted core, other blocks schematic |
| Efficiency at Vin 1.0 V, Vout 400 mV, 6 uA, every transistor block counted | at least 50 | 50.877 | % | fast vdd=1.0 | 50.877 | 53.635 | met on the schematic | extracted core, other blocks schematic |
| From power-down release, Vout from 0 V, 9 uA: time after which Vout stays within 370 to 430 mV | at most 30 | 22.812 | us | slow | 13.244 | 22.812 | met on the schematic | extracted core, other blocks schematic |
| Input current in power-down, ladder off | at most 500 | 108.51 | nA | fast vdd=1.2 | 108.51 | 108.51 | met on the schematic | extracted core, other blocks schematic |
| Input current in regulation at no load | at most 1.2 | 0.75998 | uA | typical vdd=1.0 | 0.75998 | 0.75998 | met on the schematic | extracted core, other blocks schematic |
| Comparator trip-point offset, untrimmed, fixed-seed mismatch at Vin 1.0 V | at most 3 | 2.4156 | mV | typical vdd=1.0, sigma of 40 samples | 2.4156 | 2.4156 | met on the schematic | schematic |
| Comparator delay, input stepped 20 mV beyond each trip point | at most 96 | 85.459 | ns | slow | 41.928 | 85.459 | met on the schematic | schematic |
| Bias start-up: from power-down release until the comparator tail current is within 10% of its final value and VLP within 10 mV of its own | at most 4 | 3.2883 | us | slow | 1.5154 | 3.2883 | met on the schematic | schematic |
| Mean Vout of the real-number model against the transistors on the load-step bench | at most 5 |  | mV |  |  |  | not measured | model or logic, not built |
| Self-checking controller bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured | model or logic, not built |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured | model or logic, not built |
| Controller after the stock OpenROAD flow: worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured | model or logic, not built |
| Controller after the stock OpenROAD flow: worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured | model or logic, not built |
| Controller after the stock OpenROAD flow: routing and DRC violations | at most 0 |  |  |  |  |  | not measured | model or logic, not built |
| Efficiency at the typical corner, stretch | at least 65 | 53.635 | % | typical vdd=1.0 | 53.635 | 53.635 | missed on the schematic (stretch) | extracted core, other blocks schematic |
| Vout ripple peak to peak at Vin 1.0 V and 6 uA, stretch | at most 30 | 33.268 | mV | typical vdd=1.0 | 24.671 | 33.268 | missed on the schematic (stretch) | extracted core, other blocks schematic |
| Comparator hysteresis, about 15 mV | at least 10, at most 20 | 16.987 | mV | typical | 14.003 | 16.987 | met on the schematic (stretch) | schematic |
| Model only: largest distance of Vout from Vref on the load-step stimulus at Vref 350 mV | at most 30 |  | mV |  |  |  | not measured (stretch) | model or logic, not built |
| Model only: largest distance of Vout from Vref on the load-step stimulus at Vref 500 mV | at most 30 |  | mV |  |  |  | not measured (stretch) | model or logic, not built |
| Power stage alone: ION at 1/2 and the corner's Vin, at most 40 uA so the overshoot leaves room for offset | at most 40 | 36.976 | uA | fast | 19.616 | 36.976 | met on the schematic | extracted core, other blocks schematic |
| Power stage alone: ION at 2/3 and the corner's Vin | at most 40 | 28.466 | uA | fast | 18.153 | 28.466 | met on the schematic | extracted core, other blocks schematic |
| Power stage alone: ION at 1/2 and Vin 1.2 V | at most 40 | 38.794 | uA | fast | 27.556 | 38.794 | met on the schematic | extracted core, other blocks schematic |
| Power stage alone: ION at 2/3 and Vin 1.2 V, where an NMOS beside the limiter would bypass it | at most 40 | 28.984 | uA | fast | 20.068 | 28.984 | met on the schematic | extracted core, other blocks schematic |
| Power stage alone: ION at 2/3 and the corner's Vin, at least 18 uA for the wake-up with 9 uA in 30 us | at least 18 | 18.153 | uA | slow | 18.153 | 28.466 | met on the schematic | extracted core, other blocks schematic |
| Power stage alone: ION at 1/2 and Vin 1.0 V, at least 12 uA so the idle window returns the stage to 1/2 at 6 uA | at least 12 | 25.557 | uA | slow | 25.557 | 32.877 | met on the schematic | extracted core, other blocks schematic |
| Limiter current of one power-stage limiter under fixed-seed mismatch: sigma over mean, at most 0.03 (3%) | at most 0.03 | 0.13222 |  | typical, sigma/mean of 20 samples | 0.13222 | 0.13222 | missed on the schematic | schematic |
| After a 1 us power-down pulse at 2/3 and 40 us at no load, 9 uA again: lowest Vout | at least 0.37 | 0.37741 | V | typical vdd=1.2 | 0.37741 | 0.37741 | met on the schematic | extracted core, other blocks schematic |
| After a 1 us power-down pulse at 2/3 and 40 us at no load, 9 uA again: highest Vout | at most 0.43 | 0.4127 | V | typical vdd=1.2 | 0.4127 | 0.4127 | met on the schematic | extracted core, other blocks schematic |
| Vref 350 mV, Vin 1.2 V, two steps down to 1/3 at 3 uA, then 9 uA: lowest Vout, band Vref - 30 mV | at least 0.32 | 0.33067 | V | typical vdd=1.2 | 0.33067 | 0.33067 | met on the schematic | extracted core, other blocks schematic |
| Vref 350 mV, Vin 1.2 V, two steps down to 1/3 at 3 uA, then 9 uA: highest Vout, band Vref + 30 mV | at most 0.38 | 0.35849 | V | typical vdd=1.2 | 0.35849 | 0.35849 | met on the schematic | extracted core, other blocks schematic |

The model rows were measured after that run, outside `make test`, with `signoff sim signoff/sc_converter.toml model --corner typical,slow,fast --at vdd=1.0` at commit b528ad8: the real-number model's mean VOUT on the load step agrees with the transistors within 1.73, 1.76 and 1.40 mV at typical, slow and fast (at most 5), and the model alone stays within 19.7 mV of Vref at 350 mV and 16.2 mV at 500 mV (stretch, at most 30). The own row model_loop_latency reads 54.7, 75.2 and 42.7 ns (at most 110) from `signoff sim ... model_only` on the same commit. doc/notes/model.rst describes the model and gives these runs.

## Layout

The power stage, the bias cell and the nonoverlap generator are drawn by short Magic Tcl scripts in layout/, from the PDK's device generators, and `make layout` writes their GDS into build/layout. In the power stage the two flying capacitors are equal arrays of 80 MIM units each, mirrored about a centre row of drivers and switches, and the limiters of A and B are one interdigitated PMOS. The whole-circuit benches simulate the power stage as Magic extracts it (capacitance only), with the fingers of each transistor folded back into one device. The drawn bias and nonoverlap are simulated extracted only on the power stage's own bench (signoff/power_core.toml).

![power_core layout](doc/power_core_layout.png)

The plot is drawn by `make plot` from the GDS of layout/power_core.tcl.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | cell, 0.9 to 1.2 V |
| VSS | ground | |
| VOUT | output | Vref within the band, 0 to 9 µA, pulled to ground in power-down and during the wake-up wait |
| VREF | input | 350 to 500 mV |
| PD | input | power-down, high is off, 0 or VIN levels; must be held high until VIN is valid, because it is the controller's only reset |
| CLK | input | 10.4 MHz clock |
| VLOGIC | supply | the controller's own supply, equal to VIN, not counted in the input current |

## Tools

The project needs these tools on the machine: ngspice 45, xschem, Verilator (for `ngspice vlnggen`), Icarus Verilog (for the real-number model), Magic, Netgen and KLayout (for the drawn core), GNU make, Python 3 and the IHP SG13G2 PDK under $PDK_ROOT. Sign-off is done by `signoff`, the project's sign-off tool, which runs every bench at the corners of the locked limits and judges each figure. It also holds the drawn core to the kit's DRC deck, matches it against its schematic and extracts it. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and the converter is not signed off yet.

## Commands

Run the main job, the load step at the typical corner, which prints the highest and lowest VOUT:

    make main

Run the tests, which is what CI does (build everything, run the measurement tests, then `signoff run` on each configuration in signoff/):

    make test

`make test` gives `signoff run` one job a core (`make test JOBS=N` sets another count). On an 8-core machine the run above took 34.6 minutes of wall time and 169.5 CPU minutes (the CPU time of .ci/run's children, which includes the package installs), so a 2-core machine needs about 85 minutes. That is above the 150 CPU minutes aimed at, mainly because the benches now simulate the extracted power stage.

Draw and extract the power core, and plot its layout to doc/power_core_layout.png:

    make layout extracted plot

Three longer runs stay outside CI, and their results are recorded in the notes, misses too. `make records` runs the real-number model, with block runs at each corner, through the line drops at both ends of the Vref range, the load step at Vref 350 and 500 mV and the efficiency against load, and writes doc/records (doc/notes/model.rst). `make ranges` runs the line drops at both ends of the Vref range at the typical corner (doc/notes/integration.rst). `make crossings` runs the bias, comparator and power stage benches where process, supply, temperature and passives cross (doc/notes/crossings.rst).

## Limits of use

A fast fall of VIN can take VOUT below the band at the ends of the Vref range, because the stage waits four full cycles before it steps up. These figures come from `make ranges` at the typical corner on the schematic, with VIN falling from 1.2 to 0.9 V in 1 µs:

| Vref | Load | Ratio before the drop | Lowest VOUT | Fall below Vref | Step up, after the drop starts |
|---|---|---|---|---|---|
| 500 mV | 6 µA | 1/2 | 436.2 mV | 63.8 mV | 3.3 µs |
| 350 mV | 3 µA | 1/3 | 302.9 mV | 47.1 mV | 2.2 µs |

At Vref 500 mV VOUT stays below 470 mV for 2.5 µs. At Vref 400 mV the same drop stays within the band at every corner (the line-step row). Neither end case was run at the slow or fast corner.

On slow silicon at 0 C the stage cannot hold Vref above about 470 mV with VIN at 0.9 V. At Vref 500 mV it carries 6.3 µA at 2/3, so with 9 µA VOUT settles at about 482 mV, set by the switches' headroom (design review R9). From 0.95 V of VIN it carries 16.5 µA at 500 mV.

A step-down decision is kept until the stage next runs, so a fall of VIN after the check at no load can take VOUT to 433.5 mV at Vref 500 mV and typical when the load returns (design review R11).

The IP holds about 403,000 µm² of MIM capacitor (the 400 pF output capacitor, the flying capacitors and the bias), 2.3 times the 174,800 µm² per chip that the PDK's recommended rule MIM.gR allows. Plan the chip's MIM budget for it.

## Files

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: bias, comparator, ladder, nonoverlap, power_core |
| layout | the Magic scripts that draw power_core, bias and nonoverlap, the finger folding of the core's extraction, and the plot |
| spice | the hand-written top level, sc_converter |
| rtl | the controller and its cosimulation wrapper |
| model | the real-number model of the converter in SystemVerilog, around the controller's RTL |
| benches | ngspice testbenches, their includes for the controller, the load and the sources, and the model's testbench |
| measure | the measurements that turn a bench's waveforms into figures |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| doc | the design review, the notes on design failures and the model's records |
