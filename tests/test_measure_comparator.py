"""Tests of the comparator measurement."""

import os
import tempfile
import unittest

from tests import wavefile
from measure import comparator, wave

CASES = os.path.join(os.path.dirname(__file__), "cases")
VIN = 1.0
START = 4e-6
DOWN = START + 20e-6
UP = DOWN + 20e-6
PAUSE = UP + 0.2e-6
MOVE = PAUSE + 0.1e-6
STEP1 = PAUSE + 1e-6
STEP2 = STEP1 + 1e-6
END = STEP2 + 1e-6
EDGE = 5e-9
SHIFT = -0.006


def pwl(points, time):
    """Piecewise-linear value of (time, value) points."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


class Comparator:
    """An ideal hysteretic comparator with set trip points and delays."""

    def __init__(self, level, offset, hysteresis, rise_delay, fall_delay, overdrive=0.020):
        self.ref = level / 1000
        self.low = self.ref + offset - hysteresis / 2
        self.high = self.ref + offset + hysteresis / 2
        centre = self.ref + SHIFT
        top, bottom = centre + 0.030, centre - 0.030
        above, below = self.high + overdrive, self.low - overdrive
        self.inn = [(0, top), (START, top), (DOWN, bottom), (UP, top), (PAUSE, top), (MOVE, above),
                    (STEP1, above), (STEP1 + EDGE, below), (STEP2, below), (STEP2 + EDGE, above), (END, above)]
        # output edges: ramp trips without delay, steps after their delays
        self.edges = [
            (self.crossing(START, DOWN, self.low), True),
            (self.crossing(DOWN, UP, self.high), False),
            (self.crossing(STEP1, STEP1 + EDGE, self.low) + rise_delay, True),
            (self.crossing(STEP2, STEP2 + EDGE, self.high) + fall_delay, False),
        ]

    def crossing(self, start, stop, level):
        t0, t1 = start, stop
        for _ in range(80):
            middle = (t0 + t1) / 2
            if (pwl(self.inn, t0) - level) * (pwl(self.inn, middle) - level) <= 0:
                t1 = middle
            else:
                t0 = middle
        return (t0 + t1) / 2

    def out(self, time):
        """OUT with 2 ns linear edges centred on the switching times."""
        state = 0.0
        for edge, rising in self.edges:
            target = VIN if rising else 0.0
            if time < edge - 1e-9:
                break
            if time < edge + 1e-9:
                fraction = (time - edge + 1e-9) / 2e-9
                return state + (target - state) * fraction
            state = target
        return state


def phase(time):
    if START <= time < DOWN:
        return 1.0
    if DOWN <= time < STEP1:
        return 2.0
    if STEP1 <= time < STEP2:
        return 3.0
    if STEP2 <= time <= END:
        return 4.0
    return 0.0


def timeline(comparators):
    """Coarse samples everywhere, fine ones around every edge."""
    times = {index * 50e-9 for index in range(int(END / 50e-9) + 1)}
    marks = [START, DOWN, UP, STEP1, STEP2, END]
    for unit in comparators:
        marks += [edge for edge, _ in unit.edges]
    for mark in marks:
        times.update(mark + step * 0.25e-9 for step in range(-40, 41))
    times.update(mark - 1e-15 for mark in (DOWN, UP, STEP1, STEP2))
    return sorted(time for time in times if 0 <= time <= END)


def write(folder, units, supply_low=0.40e-6, supply_high=0.55e-6, columns=None, drop=None, rise=0.0):
    """Write comparator.txt for three comparators at 350, 400 and 500 mV."""
    names = ["time", "v(vin)", "v(phase)", "i(vsup400)"]
    for level in comparator.LEVELS:
        names += [f"v(inp{level})", f"v(inn{level})", f"v(out{level})"]
    with open(os.path.join(folder, "comparator.txt"), "w") as handle:
        kept = [name for name in names if name != drop]
        handle.write(" ".join(kept) + "\n")
        for time in timeline(units.values()):
            supply = supply_high if STEP1 + 1e-7 <= time < STEP2 + 1e-7 else supply_low
            vin = VIN * min(1.0, time / rise) if rise else VIN
            row = {"time": time, "v(vin)": vin, "v(phase)": phase(time), "i(vsup400)": supply}
            for level, unit in units.items():
                row[f"v(inp{level})"] = unit.ref
                row[f"v(inn{level})"] = pwl(unit.inn, time)
                row[f"v(out{level})"] = unit.out(time)
            handle.write(" ".join(f"{row[name]:.12e}" for name in kept) + "\n")


def run(folder):
    return wavefile.printed_figures(comparator.measure, folder)


def standard():
    return {
        350: Comparator(350, -0.006, 0.015, 50e-9, 70e-9),
        400: Comparator(400, -0.0055, 0.016, 80e-9, 60e-9),
        500: Comparator(500, -0.007, 0.012, 45e-9, 45e-9),
    }


class Figures(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, standard())
            cls.figures = run(folder)
        print(f"\n  figures {cls.figures}")

    def test_offset(self):
        """offset_mv is the trip centre minus Vref at 400 mV, sign kept, printed once"""
        self.assertEqual(len(self.figures["offset_mv"]), 1)
        self.assertAlmostEqual(self.figures["offset_mv"][0], -5.5, delta=0.01)

    def test_offset_above(self):
        """offset_mv keeps a positive sign for a trip centre above Vref"""
        units = standard()
        units[400] = Comparator(400, 0.002, 0.016, 80e-9, 60e-9)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, units)
            figures = run(folder)
        self.assertAlmostEqual(figures["offset_mv"][0], 2.0, delta=0.01)

    def test_hysteresis(self):
        """hysteresis_mv is the trip distance at each level"""
        for found, expected in zip(self.figures["hysteresis_mv"], (15.0, 16.0, 12.0)):
            self.assertAlmostEqual(found, expected, delta=0.01)

    def test_delay_worse_edge(self):
        """delay_ns is the worse edge, whichever edge it is"""
        for found, expected in zip(self.figures["delay_ns"], (70.0, 80.0, 45.0)):
            self.assertAlmostEqual(found, expected, delta=0.2)

    def test_supply_worse_state(self):
        """iin_ua is the higher of the two static states"""
        self.assertAlmostEqual(self.figures["iin_ua"][0], 0.55, delta=1e-4)

    def test_supply_rising_from_zero(self):
        """the output threshold is half the risen supply when VIN starts at 0 V"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, standard(), rise=0.05e-6)
            figures = run(folder)
        self.assertAlmostEqual(figures["offset_mv"][0], -5.5, delta=0.01)
        for found, expected in zip(figures["delay_ns"], (70.0, 80.0, 45.0)):
            self.assertAlmostEqual(found, expected, delta=0.2)

    def test_supply_other_order(self):
        """iin_ua keeps the higher state when OUT low draws more"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, standard(), supply_low=0.62e-6, supply_high=0.3e-6)
            figures = run(folder)
        self.assertAlmostEqual(figures["iin_ua"][0], 0.62, delta=1e-4)


class BadInput(unittest.TestCase):

    def test_missing_file(self):
        """a missing waveform file fails"""
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(wave.WaveError):
                run(folder)

    def test_garbled_file(self):
        """a garbled waveform file fails"""
        with self.assertRaises(wave.WaveError):
            run(os.path.join(CASES, "comparator_garbled"))

    def test_missing_column(self):
        """a file without OUT of the 500 mV comparator fails"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, standard(), drop="v(out500)")
            with self.assertRaises(wave.WaveError):
                run(folder)

    def test_stuck_output(self):
        """an OUT that never rises on the ramp fails"""
        units = standard()
        units[350].edges[0] = (units[350].edges[0][0], False)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, units)
            with self.assertRaises(wave.WaveError):
                run(folder)

    def test_wrong_overdrive(self):
        """a step that lands 10 mV beyond the trip point fails"""
        units = standard()
        units[400] = Comparator(400, -0.0055, 0.016, 80e-9, 60e-9, overdrive=0.010)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, units)
            with self.assertRaises(wave.WaveError):
                run(folder)


if __name__ == "__main__":
    unittest.main(verbosity=2)
