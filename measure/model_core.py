"""Block figures of the power stage for the real-number model."""

import math

from measure import signal, wave

NS = 1e-9
US = 1e-6

# bias start-up, then the windows
FIRST = 5 * US
SWITCH_WINDOW = 150 * NS
LIMITER_WINDOW = 200 * NS
SETTLED = 60 * NS
MARGIN = 10 * NS
EDGE = 1 * NS
DELTA = 0.010
# a closed switch of the stage is a few kohm; far above that it did not close
MOST_KOHM = 100.0

# output levels at which the transmission gates are measured, one per Vref of the model runs
LEVELS = (0.35, 0.40, 0.50)

# headroom VIN - T of the limiter stacks, from saturation to backward flow
HEADROOMS = (0.6, 0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.17, 0.14, 0.11, 0.08, 0.06, 0.04, 0.02, 0.0, -0.05, -0.1, -0.2)

TOGGLE_PERIOD = 4 * 96.15 * NS
TOGGLE_CYCLES = 8
STATIC_WINDOW = 300 * NS
GATE_WINDOW = 500 * NS

# load sink levels, from the start of the windows
SINK_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5)
SINK_WINDOW = 300 * NS
SINK_FEED = 6e-6

# MIM test ramps and ladder settings, during the bias start-up
RAMP_START = 1 * US
RAMP_STOP = 3 * US
RAMP_VOLTS = 1.0
LADDER_THIRD = (1 * US, 3 * US)
LADDER_HALF = (3 * US, 5 * US)

# cap_cmim units of the output capacitor and of each flying capacitor
COUT_UNITS = 48
FLYING_UNITS = 80

SWITCHES = "ABCDEFGHI"
FORCED = ("t1", "b1", "t2", "b2")


class Window:
    def __init__(self, name, length, phi=1, en1="", en2="", vout=0.4, cmp=1, **forced):
        self.name = name
        self.length = length
        self.phi = phi
        self.en1 = en1
        self.en2 = en2
        self.vout = vout
        self.cmp = cmp
        self.forced = forced
        self.start = None

    @property
    def stop(self):
        return self.start + self.length


def windows(vin):
    """The stimulus windows in order, with their start times set."""
    found = []

    # transmission gates and ground switches at each output level
    for level in LEVELS:
        tag = f"{round(level * 1000)}"
        for sign, label in ((1, "plus"), (-1, "minus")):
            found.append(Window(f"de_{tag}_{label}", SWITCH_WINDOW, phi=1, en1="DE", vout=level,
                                t1=level + 0.4, b1=level + sign * DELTA, t2=level + 0.4, b2=level + sign * DELTA))
        for sign, label in ((1, "plus"), (-1, "minus")):
            found.append(Window(f"fghi_{tag}_{label}", SWITCH_WINDOW, phi=0, en2="FGHI", vout=level,
                                t1=level + sign * DELTA, b1=sign * DELTA, t2=level + sign * DELTA, b2=sign * DELTA))
        for node, bottom in (("low", level / 2), ("high", (vin + level) / 2)):
            for sign, label in ((1, "plus"), (-1, "minus")):
                found.append(Window(f"c_{node}_{tag}_{label}", SWITCH_WINDOW, phi=1, en1="C", vout=level,
                                    t1=bottom + 0.4, b1=bottom, t2=bottom + sign * DELTA, b2=0.0))

    # limiter stacks A and B from saturation to backward flow
    for index, headroom in enumerate(HEADROOMS):
        found.append(Window(f"limiter_{index}", LIMITER_WINDOW, phi=1, en1="AB", vout=0.4,
                            t1=vin - headroom, b1=0.4, t2=vin - headroom, b2=0.4))

    # drivers and phases, static in each phase, then switching at 1/2
    for phi in (1, 0):
        found.append(Window(f"static_{phi}", STATIC_WINDOW, phi=phi, en1="ABDE", en2="FGHI", vout=0.4,
                            t1=vin, b1=0.4, t2=vin, b2=0.4))
    found.append(Window("toggle", TOGGLE_CYCLES * TOGGLE_PERIOD, phi=None, en1="ABDE", en2="FGHI", vout=0.4,
                        t1=vin, b1=0.4, t2=vin, b2=0.4))
    found.append(Window("gate", GATE_WINDOW, phi=1, cmp=None, en1="ABDE", en2="FGHI", vout=0.4,
                        t1=vin, b1=0.4, t2=vin, b2=0.4))

    time = FIRST
    for window in found:
        window.start = time
        time += window.length
    return found


def by_name(found):
    return {window.name: window for window in found}


def stop_time(vin):
    return windows(vin)[-1].stop + 100 * NS


def pwl(points):
    """A PWL source body from (time, value) points, each step taking EDGE."""
    text = []
    last = None
    for time, value in points:
        if last is not None and value != last:
            text.append(f"{time:.6e} {last:.6g}")
            text.append(f"{time + EDGE:.6e} {value:.6g}")
        elif last is None:
            text.append(f"0 0")
            text.append(f"{time:.6e} {value:.6g}")
        last = value
    return "pwl(" + " ".join(text) + ")"


def toggle_edges(window, vin):
    """PHI as a square of TOGGLE_PERIOD, high first."""
    points = []
    for cycle in range(TOGGLE_CYCLES):
        start = window.start + cycle * TOGGLE_PERIOD
        points.append((start, vin))
        points.append((start + TOGGLE_PERIOD / 2, 0.0))
    return points


def gate_edges(window, vin):
    """CMP low from 100 to 300 ns into the window."""
    return [(window.start, vin), (window.start + 100 * NS, 0.0), (window.start + 300 * NS, vin)]


def write_stimulus(path, vin):
    """Write the bench's sources for the windows at this VIN."""
    found = windows(vin)
    series = {name: [] for name in FORCED + ("vout", "phi", "cmp")}
    series.update({f"en1{letter.lower()}": [] for letter in SWITCHES})
    series.update({f"en2{letter.lower()}": [] for letter in SWITCHES})

    # hold every source at its first window's level through the start-up
    for window in found:
        start = window.start if series["vout"] else 0.05 * US
        for node in FORCED:
            series[node].append((start, window.forced[node]))
        series["vout"].append((start, window.vout))
        if window.phi is None:
            series["phi"].extend(toggle_edges(window, vin))
        else:
            series["phi"].append((start, vin * window.phi))
        if window.cmp is None:
            series["cmp"].extend(gate_edges(window, vin))
        else:
            series["cmp"].append((start, vin * window.cmp))
        for letter in SWITCHES:
            series[f"en1{letter.lower()}"].append((start, vin if letter in window.en1 else 0.0))
            series[f"en2{letter.lower()}"].append((start, vin if letter in window.en2 else 0.0))

    sink = [(0.05 * US, SINK_LEVELS[0])]
    sink += [(FIRST + index * SINK_WINDOW, level) for index, level in enumerate(SINK_LEVELS)]
    ramp = f"pwl(0 0 {RAMP_START:.6e} 0 {RAMP_STOP:.6e} {RAMP_VOLTS})"

    with open(path, "w") as out:
        out.write("* stimulus of the model block run, written by measure/model_core.py\n")
        for node in FORCED:
            out.write(f"v{node} xcore.{node} 0 {pwl(series[node])}\n")
        out.write(f"vout vout 0 {pwl(series['vout'])}\n")
        for name in ("phi", "cmp"):
            out.write(f"v{name} {name}source 0 {pwl(series[name])}\n")
        for letter in SWITCHES:
            for phase in ("1", "2"):
                name = f"en{phase}{letter.lower()}"
                out.write(f"v{name} {name}source 0 {pwl(series[name])}\n")
        out.write(f"vsink sink 0 {pwl(sink)}\n")
        out.write(f"vcapo capo 0 {ramp}\n")
        out.write(f"vcapf capf 0 {ramp}\n")


def settled_mean(time, values, window):
    """Mean over the end of a window, after its step has settled."""
    return signal.mean(time, values, window.stop - SETTLED, window.stop - MARGIN)


def resistance(time, current, plus, minus):
    """Resistance in kohm from the currents into a forced node at +DELTA and -DELTA."""
    difference = settled_mean(time, current, minus) - settled_mean(time, current, plus)
    if difference <= 0 or 2 * DELTA / difference / 1e3 > MOST_KOHM:
        raise wave.WaveError(f"{plus.name}: no conduction ({difference:g} A for {2 * DELTA} V)")
    return 2 * DELTA / difference / 1e3


def crossing_times(time, values, level, start, stop, rising):
    found = []
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def first_crossing(time, values, level, start, stop, rising, label):
    found = crossing_times(time, values, level, start, stop, rising)
    if not found:
        raise wave.WaveError(f"{label}: no {'rise' if rising else 'fall'} through {level:.3f} V")
    return found[0]


def measure(path, vin):
    """Every block figure of the stage, by name, in the model's units."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    found = by_name(windows(vin))
    if time[-1] < stop_time(vin) - MARGIN:
        raise wave.WaveError(f"run ends at {time[-1] * 1e6:.3f} us, before its last window")
    figures = {}

    # switches at each level
    for level in LEVELS:
        tag = f"{round(level * 1000)}"
        pairs = {
            "d": ("de", "i(vb1)"), "e": ("de", "i(vb2)"),
            "f": ("fghi", "i(vt1)"), "g": ("fghi", "i(vt2)"), "h": ("fghi", "i(vb1)"), "i": ("fghi", "i(vb2)"),
            "c_low": ("c_low", "i(vt2)"), "c_high": ("c_high", "i(vt2)"),
        }
        for switch, (prefix, column) in pairs.items():
            figures[f"r_{switch}_kohm_{tag}"] = resistance(
                time, wave.column(waves, column), found[f"{prefix}_{tag}_plus"], found[f"{prefix}_{tag}_minus"])

    # limiter curves, current from VIN into each top plate
    for stack, column in (("a", "i(vt1)"), ("b", "i(vt2)")):
        current = wave.column(waves, column)
        for index, headroom in enumerate(HEADROOMS):
            figures[f"limiter_{stack}_{index}_ua"] = settled_mean(time, current, found[f"limiter_{index}"]) * 1e6

    # phases: dead time in the switching window and the delay of the loop gate
    threshold = vin / 2
    p1 = wave.column(waves, "v(p1)")
    p2 = wave.column(waves, "v(p2)")
    toggle = found["toggle"]
    dead = []
    for cycle in range(1, TOGGLE_CYCLES):
        start = toggle.start + cycle * TOGGLE_PERIOD - TOGGLE_PERIOD / 4
        p2_fall = first_crossing(time, p2, threshold, start, start + TOGGLE_PERIOD / 2, False, "P2")
        p1_rise = first_crossing(time, p1, threshold, p2_fall, start + TOGGLE_PERIOD / 2, True, "P1")
        p1_fall = first_crossing(time, p1, threshold, p1_rise, p1_rise + TOGGLE_PERIOD, False, "P1")
        p2_rise = first_crossing(time, p2, threshold, p1_fall, p1_fall + TOGGLE_PERIOD / 2, True, "P2")
        dead += [p1_rise - p2_fall, p2_rise - p1_fall]
    figures["dead_time_ns"] = sum(dead) / len(dead) / NS

    gate = found["gate"]
    cmp = wave.column(waves, "v(cmp)")
    cmp_fall = first_crossing(time, cmp, threshold, gate.start, gate.stop, False, "CMP")
    p1_fall = first_crossing(time, p1, threshold, cmp_fall, gate.stop, False, "P1 after CMP")
    cmp_rise = first_crossing(time, cmp, threshold, p1_fall, gate.stop, True, "CMP")
    p1_rise = first_crossing(time, p1, threshold, cmp_rise, gate.stop, True, "P1 after CMP")
    figures["gate_delay_ns"] = (p1_fall - cmp_fall) / NS
    figures["gate_resume_ns"] = (p1_rise - cmp_rise) / NS

    # charge that the drivers and the phase generator take from VIN each cycle
    supply = [core + phases for core, phases in zip(wave.column(waves, "i(vinc)"), wave.column(waves, "i(vinn)"))]
    static = [settled_mean(time, supply, found[f"static_{phi}"]) for phi in (1, 0)]
    first = toggle.start + TOGGLE_PERIOD
    last = toggle.start + (TOGGLE_CYCLES - 1) * TOGGLE_PERIOD
    drawn = signal.mean(time, supply, first, last) - sum(static) / 2
    figures["driver_charge_pc"] = -drawn * TOGGLE_PERIOD * 1e12
    if figures["driver_charge_pc"] <= 0:
        raise wave.WaveError(f"drivers take {figures['driver_charge_pc']:g} pC a cycle from VIN")

    # quiescent currents of the bias and of the ladder
    figures["bias_ua"] = -settled_mean(time, wave.column(waves, "i(vinb)"), found["static_1"]) * 1e6
    ladder_half = Window("ladder_half", LADDER_HALF[1] - LADDER_HALF[0])
    ladder_half.start = LADDER_HALF[0]
    ladder_third = Window("ladder_third", LADDER_THIRD[1] - LADDER_THIRD[0])
    ladder_third.start = LADDER_THIRD[0]
    figures["ladder_ua"] = -settled_mean(time, wave.column(waves, "i(vinl)"), ladder_half) * 1e6
    tap = wave.column(waves, "v(tap)")
    figures["tap_half"] = settled_mean(time, tap, ladder_half) / vin
    figures["tap_third"] = settled_mean(time, tap, ladder_third) / vin

    # load sink against its output voltage; its source delivers the sink's current
    sink = [-value for value in wave.column(waves, "i(vsink)")]
    for index, level in enumerate(SINK_LEVELS):
        window = Window("sink", SINK_WINDOW)
        window.start = FIRST + index * SINK_WINDOW
        figures[f"sink_{round(level * 1000)}_ratio"] = settled_mean(time, sink, window) / SINK_FEED

    # MIM capacitance from the current of a ramp
    slope = RAMP_VOLTS / (RAMP_STOP - RAMP_START)
    quarter = (RAMP_STOP - RAMP_START) / 4
    for name, column, units in (("cout_pf", "i(vcapo)", COUT_UNITS), ("cfly_pf", "i(vcapf)", FLYING_UNITS)):
        current = -signal.mean(time, wave.column(waves, column), RAMP_START + quarter, RAMP_STOP - quarter)
        figures[name] = units * current / slope * 1e12

    for name, value in figures.items():
        if not math.isfinite(value):
            raise wave.WaveError(f"{name}: no finite value")
    return figures
