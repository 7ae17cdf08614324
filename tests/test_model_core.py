"""Tests of the block figures that the model takes from its power stage run."""

import math
import os
import tempfile
import unittest

from measure import model_core, wave

CASES = os.path.join(os.path.dirname(__file__), "cases")
VIN = 1.0
NS = 1e-9

# the stage behind the synthetic run, every value different so that a swap shows
KNOWN = {
    "d": 0.50, "e": 0.60, "f": 0.80, "g": 0.90, "h": 0.30, "i": 0.35, "c_low": 0.70, "c_high": 1.40,
}
ILIM_A = 15e-6
ILIM_B = 13e-6
DEAD = 3.0 * NS
GATE = 1.5 * NS
RESUME = 2.5 * NS
DRIVER = 0.9e-12
STATIC = 20e-9
BIAS = 0.25e-6
LADDER = 0.5e-6
TAPS = (0.30, 0.45)
UNIT_OUT = 8.3e-12
UNIT_FLY = 1.25e-12


def level_scale(level):
    """Switch resistance grows with the output level: 1.0 at 400 mV, 0.8 at 350 and 2.0 at 500."""
    return {0.35: 0.8, 0.40: 1.0, 0.50: 2.0}[level]


def limiter(headroom, ilim):
    if headroom >= 0:
        return ilim * math.tanh(headroom / 0.05)
    return headroom / 2e3


def sink_ratio(level):
    return min(1.0, level / 0.1) * (1 + 0.2 * (level - 0.4))


class Stage:
    """Ideal currents and phases of the block run, window by window."""

    def __init__(self, vin=VIN, driver=DRIVER, resistances=None):
        self.vin = vin
        self.driver = driver
        self.resistances = dict(KNOWN, **(resistances or {}))
        self.windows = model_core.windows(vin)
        self.found = model_core.by_name(self.windows)
        self.edges = self.phase_edges()

    def window_at(self, time):
        for window in self.windows:
            if window.start <= time < window.stop:
                return window
        return None

    def resistance(self, switch, level):
        return self.resistances[switch] * 1e3 * level_scale(level)

    def plates(self, time):
        """Currents into the four forced plate sources."""
        window = self.window_at(time)
        current = {node: 0.0 for node in model_core.FORCED}
        if window is None:
            return current
        forced, level = window.forced, window.vout
        if window.name.startswith("de_"):
            current["b1"] = -(forced["b1"] - level) / self.resistance("d", level)
            current["b2"] = -(forced["b2"] - level) / self.resistance("e", level)
        elif window.name.startswith("fghi_"):
            current["t1"] = -(forced["t1"] - level) / self.resistance("f", level)
            current["t2"] = -(forced["t2"] - level) / self.resistance("g", level)
            current["b1"] = -forced["b1"] / self.resistance("h", level)
            current["b2"] = -forced["b2"] / self.resistance("i", level)
        elif window.name.startswith("c_"):
            switch = "c_low" if window.name.startswith("c_low") else "c_high"
            current["t2"] = -(forced["t2"] - forced["b1"]) / self.resistance(switch, level)
        elif window.name.startswith("limiter_"):
            current["t1"] = limiter(self.vin - forced["t1"], ILIM_A)
            current["t2"] = limiter(self.vin - forced["t2"], ILIM_B)
        return current

    def phase_edges(self):
        """Mid-swing times of P1, P2 and CMP edges, as (time, high)."""
        p1, p2, cmp = [(0.0, True)], [(0.0, False)], [(0.0, True)]
        for window in self.windows:
            if window.name == "static_0":
                p1.append((window.start, False))
                p2.append((window.start + DEAD, True))
            elif window.name == "toggle":
                for cycle in range(model_core.TOGGLE_CYCLES):
                    start = window.start + cycle * model_core.TOGGLE_PERIOD
                    p2.append((start, False))
                    p1.append((start + DEAD, True))
                    p1.append((start + model_core.TOGGLE_PERIOD / 2, False))
                    p2.append((start + model_core.TOGGLE_PERIOD / 2 + DEAD, True))
            elif window.name == "gate":
                p2.append((window.start, False))
                p1.append((window.start + DEAD, True))
                fall = window.start + 100 * NS + 0.5 * NS
                rise = window.start + 300 * NS + 0.5 * NS
                cmp += [(fall, False), (rise, True)]
                p1 += [(fall + GATE, False), (rise + RESUME, True)]
        for window in self.windows:
            if window.phi == 0 and window.name.startswith("fghi_"):
                p1.append((window.start, False))
                p2.append((window.start + DEAD, True))
            elif window.phi == 1 and window.name.startswith(("c_", "limiter_", "static_1", "de_")):
                p2.append((window.start, False))
                p1.append((window.start + DEAD, True))
        return {name: sorted(edges) for name, edges in (("p1", p1), ("p2", p2), ("cmp", cmp))}

    def logic(self, name, time):
        """A level with 1 ns linear edges centred on its edge times."""
        state = 0.0
        for edge, high in self.edges[name]:
            target = self.vin if high else 0.0
            if time < edge - 0.5 * NS:
                break
            if time < edge + 0.5 * NS:
                return state + (target - state) * (time - edge + 0.5 * NS) / NS
            state = target
        return state

    def supply(self, time):
        window = self.window_at(time)
        if window is not None and window.name == "toggle":
            return -(STATIC + self.driver / model_core.TOGGLE_PERIOD)
        return -STATIC

    def row(self, time):
        plates = self.plates(time)
        row = {"v(p1)": self.logic("p1", time), "v(p2)": self.logic("p2", time), "v(cmp)": self.logic("cmp", time)}
        third = model_core.LADDER_THIRD[0] <= time < model_core.LADDER_THIRD[1]
        row["v(tap)"] = self.vin * (TAPS[0] if third else TAPS[1])
        for node in model_core.FORCED:
            row[f"i(v{node})"] = plates[node]
        row["i(vinc)"] = self.supply(time)
        row["i(vinn)"] = 0.0
        row["i(vinb)"] = -BIAS
        row["i(vinl)"] = -LADDER
        sink = 0.0
        for index, level in enumerate(model_core.SINK_LEVELS):
            if 0 <= time - (model_core.FIRST + index * model_core.SINK_WINDOW) < model_core.SINK_WINDOW:
                sink = sink_ratio(level) * model_core.SINK_FEED
        row["i(vsink)"] = -sink
        ramping = model_core.RAMP_START <= time < model_core.RAMP_STOP
        slope = model_core.RAMP_VOLTS / (model_core.RAMP_STOP - model_core.RAMP_START)
        row["i(vcapo)"] = -UNIT_OUT * slope if ramping else 0.0
        row["i(vcapf)"] = -UNIT_FLY * slope if ramping else 0.0
        return row

    def times(self, stop=None):
        stop = model_core.stop_time(self.vin) if stop is None else stop
        found = {index * 10 * NS for index in range(int(stop / (10 * NS)) + 1)}
        marks = [window.start for window in self.windows] + [window.stop for window in self.windows]
        marks += [edge for edges in self.edges.values() for edge, _ in edges]
        for mark in marks:
            found.update(mark + step * 0.25 * NS for step in range(-4, 5))
            found.add(mark - 1e-15)
        return sorted(time for time in found if 0 <= time <= stop)

    def write(self, path, stop=None):
        columns = list(self.row(0.0))
        with open(path, "w") as out:
            out.write("time " + " ".join(columns) + "\n")
            for time in self.times(stop):
                row = self.row(time)
                out.write(f"{time:.12e} " + " ".join(f"{row[name]:.12e}" for name in columns) + "\n")


def measured(stage, stop=None):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "model_core.txt")
        stage.write(path, stop)
        return model_core.measure(path, stage.vin)


class Figures(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\n  synthetic block run with known switches, limiters and phases")
        cls.figures = measured(Stage())

    def test_switch_resistances(self):
        print("each switch resistance in kohm at each output level, none swapped")
        for level in model_core.LEVELS:
            tag = round(level * 1000)
            for switch, expected in KNOWN.items():
                self.assertAlmostEqual(self.figures[f"r_{switch}_kohm_{tag}"], expected * level_scale(level),
                                       delta=1e-3, msg=f"{switch} at {tag} mV")

    def test_limiter_curves(self):
        print("limiter currents in uA at every headroom, A and B apart, backward flow negative")
        for index, headroom in enumerate(model_core.HEADROOMS):
            for stack, ilim in (("a", ILIM_A), ("b", ILIM_B)):
                self.assertAlmostEqual(self.figures[f"limiter_{stack}_{index}_ua"], limiter(headroom, ilim) * 1e6,
                                       delta=1e-3)
        self.assertLess(self.figures["limiter_a_17_ua"], 0)

    def test_phases(self):
        print("dead time 3 ns, gate stop 1.5 ns and resume 2.5 ns")
        self.assertAlmostEqual(self.figures["dead_time_ns"], 3.0, delta=0.05)
        self.assertAlmostEqual(self.figures["gate_delay_ns"], 1.5, delta=0.05)
        self.assertAlmostEqual(self.figures["gate_resume_ns"], 2.5, delta=0.05)

    def test_driver_charge(self):
        print("driver charge of 0.9 pC a cycle, the static current taken off")
        self.assertAlmostEqual(self.figures["driver_charge_pc"], 0.9, delta=0.01)

    def test_quiescent_and_taps(self):
        print("bias 0.25 uA, ladder 0.5 uA, taps 0.45 and 0.30 of VIN")
        self.assertAlmostEqual(self.figures["bias_ua"], 0.25, delta=1e-4)
        self.assertAlmostEqual(self.figures["ladder_ua"], 0.5, delta=1e-4)
        self.assertAlmostEqual(self.figures["tap_half"], 0.45, delta=1e-4)
        self.assertAlmostEqual(self.figures["tap_third"], 0.30, delta=1e-4)

    def test_sink(self):
        print("load sink ratio positive and falling with Vout")
        for level in model_core.SINK_LEVELS:
            self.assertAlmostEqual(self.figures[f"sink_{round(level * 1000)}_ratio"], sink_ratio(level), delta=1e-4)

    def test_capacitors(self):
        print("output and flying capacitors from one unit each, 48 and 80 units")
        self.assertAlmostEqual(self.figures["cout_pf"], 48 * 8.3, delta=0.01)
        self.assertAlmostEqual(self.figures["cfly_pf"], 80 * 1.25, delta=0.01)


class OtherSupply(unittest.TestCase):

    def test_figures_at_1v2(self):
        print("at VIN 1.2 V the limiter headrooms and the driver charge follow the supply")
        figures = measured(Stage(vin=1.2, driver=1.3e-12))
        self.assertAlmostEqual(figures["driver_charge_pc"], 1.3, delta=0.01)
        self.assertAlmostEqual(figures["limiter_a_0_ua"], limiter(0.6, ILIM_A) * 1e6, delta=1e-3)
        self.assertAlmostEqual(figures["r_c_high_kohm_400"], KNOWN["c_high"], delta=1e-3)


class BadInput(unittest.TestCase):

    def test_missing_file(self):
        print("a missing block run fails")
        with self.assertRaises(wave.WaveError):
            model_core.measure(os.path.join(CASES, "no_such_run.txt"), VIN)

    def test_garbled_file(self):
        print("a garbled block run fails")
        with self.assertRaises(wave.WaveError):
            model_core.measure(os.path.join(CASES, "model_core_garbled.txt"), VIN)

    def test_short_run(self):
        print("a run that stops before its last window fails")
        with self.assertRaises(wave.WaveError):
            measured(Stage(), stop=12e-6)

    def test_open_switch(self):
        print("a switch that never conducts fails")
        with self.assertRaises(wave.WaveError):
            measured(Stage(resistances={"h": 1e9}))

    def test_driver_charge_into_vin(self):
        print("drivers that return charge to VIN fail")
        with self.assertRaises(wave.WaveError):
            measured(Stage(driver=-0.5e-12))


if __name__ == "__main__":
    unittest.main(verbosity=2)
