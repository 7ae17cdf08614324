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

RESULTS_TABLE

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

The project needs these tools on the machine: ngspice 45, xschem, Verilator (for `ngspice vlnggen`), GNU make, Python 3 and the IHP SG13G2 PDK under $PDK_ROOT. Sign-off is done by `signoff`, the project's sign-off tool, which runs every bench at the corners of the locked limits and judges each figure. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

Run the main job, the load step at the typical corner, which prints the highest and lowest VOUT:

    make main

Run the tests, which is what CI does (build everything, run the measurement tests, then `signoff run` on each configuration in signoff/):

    make test

## Files

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: bias, comparator, ladder, nonoverlap, power_core |
| spice | the hand-written top level, sc_converter |
| rtl | the controller and its cosimulation wrapper |
| benches | ngspice testbenches, and their includes for the controller, the load and the sources |
| measure | the measurements that turn a bench's waveforms into figures |
| signoff | the sign-off configuration, the locked limits and the list of open items |
| doc | the design review and the notes on design failures |
