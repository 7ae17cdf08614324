"""Tests of the power core's ION measurement."""

import contextlib
import io
import os
import shutil
import tempfile
import unittest

from measure import core, wave
from tests import wavefile

CASES = os.path.join(os.path.dirname(__file__), "cases")
NS = 1e-9
US = 1e-6
PERIOD = 384.8 * NS
VIN = 1.0

# ION per window in amperes, all different and one negative
EXPECTED = {
    "ion_half_ua": 31e-6,
    "ion_twothirds_ua": 22e-6,
    "ion_third_ua": -3e-6,
    "ion_half_1v0_ua": 25e-6,
    "ion_half_1v2_ua": 38e-6,
    "ion_twothirds_1v2_ua": 28e-6,
}


def phase_one(t):
    """P1 high in the first half of each period, with 2 ns edges."""
    into = t % PERIOD
    edge = 2 * NS
    half = PERIOD / 2
    if into < edge:
        return VIN * into / edge
    if into < half:
        return VIN
    if into < half + edge:
        return VIN * (1 - (into - half) / edge)
    return 0.0


def synthetic(order, width=2 * US, cycles_in_first=None):
    """Mark, P1 and Vout current for windows in the given order of window numbers.

    The current is 1.6 ION in P1 and 0.4 ION in P2, so only whole cycles give
    ION back. Windows start 0.3 period into a cycle to test the trimming.
    """
    spans = []
    start = 1 * US + 0.3 * PERIOD
    for position, number in enumerate(order):
        length = width if (position or cycles_in_first is None) else (cycles_in_first + 0.5) * PERIOD
        spans.append((number, start, start + length))
        start = start + length + 1 * US
    stop = start

    def mark(t):
        # 1 ns ramps, so a step to 6 passes 1 to 5 on the way
        for number, low, high in spans:
            if low - 1 * NS < t < low:
                return number * (t - low + 1 * NS) / NS
            if low <= t <= high:
                return float(number)
            if high < t < high + 1 * NS:
                return number * (1 - (t - high) / NS)
        return 0.0

    def current(t):
        for number, low, high in spans:
            if low - 0.5 * US <= t <= high + 0.5 * US:
                ion = EXPECTED[core.FIGURES[number]]
                return ion * (1.6 if phase_one(t) > 0.5 * VIN else 0.4)
        return 50e-6

    columns = {"v(mark)": mark, "v(p1)": phase_one, "i(vout)": current}
    return wavefile.write(columns, wavefile.grid(stop, 0.5 * NS))


class CoreTest(unittest.TestCase):
    def check_all(self, order):
        path = synthetic(order)
        try:
            results = core.measure(path)
        finally:
            os.remove(path)
        for name, value in EXPECTED.items():
            self.assertAlmostEqual(results[name] / value, 1.0, places=3, msg=name)

    def test_each_window_gives_its_own_ion(self):
        print("six windows, six different ION values, one negative, whole cycles only")
        self.check_all([1, 2, 3, 4, 5, 6])

    def test_window_order_does_not_matter(self):
        print("the same six windows in reverse time order")
        self.check_all([6, 5, 4, 3, 2, 1])

    def test_too_few_cycles_fail(self):
        print("a window of two whole cycles fails")
        path = synthetic([1, 2, 3, 4, 5, 6], cycles_in_first=2)
        try:
            with self.assertRaises(wave.WaveError):
                core.measure(path)
        finally:
            os.remove(path)

    def test_missing_window_fails(self):
        print("a bench without window 6 fails")
        path = synthetic([1, 2, 3, 4, 5])
        try:
            with self.assertRaises(wave.WaveError):
                core.measure(path)
        finally:
            os.remove(path)

    def test_window_marked_twice_fails(self):
        print("a window number used twice fails")
        path = synthetic([1, 2, 3, 4, 5, 6, 2])
        try:
            with self.assertRaises(wave.WaveError):
                core.measure(path)
        finally:
            os.remove(path)

    def test_stuck_phase_fails(self):
        print("P1 stuck high fails")
        path = wavefile.write({"v(mark)": lambda t: 1.0, "v(p1)": lambda t: VIN, "i(vout)": lambda t: 1e-5},
                              wavefile.grid(4 * US, 1 * NS))
        try:
            with self.assertRaises(wave.WaveError):
                core.measure(path)
        finally:
            os.remove(path)

    def test_first_window_alone(self):
        print("the short bench's one window gives ION at 1/2 alone; all six or window 7 fail there")
        path = synthetic([1])
        try:
            results = core.measure(path, [1])
            self.assertEqual(list(results), ["ion_half_ua"])
            self.assertAlmostEqual(results["ion_half_ua"] / EXPECTED["ion_half_ua"], 1.0, places=3)
            with self.assertRaises(wave.WaveError):
                core.measure(path)
            with self.assertRaises(wave.WaveError):
                core.measure(path, [1, 7])
        finally:
            os.remove(path)

    def test_missing_and_garbled_fail(self):
        print("missing, garbled and short-row files fail")
        for name in ("no_such_core.txt", "core_garbled.txt", "core_short_row.txt"):
            with self.assertRaises(wave.WaveError, msg=name):
                core.measure(os.path.join(CASES, name))

    def test_figures_print_in_microamperes(self):
        print("the post script prints ion_half_ua = 31 and fails on a garbled file")
        folder = tempfile.mkdtemp()
        path = synthetic([1, 2, 3, 4, 5, 6])
        shutil.move(path, os.path.join(folder, "core.txt"))
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = folder
        try:
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                core.main([])
            lines = dict(line.split(" = ") for line in printed.getvalue().splitlines())
            self.assertAlmostEqual(float(lines["ion_half_ua"]), 31.0, places=2)
            self.assertAlmostEqual(float(lines["ion_third_ua"]), -3.0, places=2)
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed):
                core.main(["--windows", "1"])
            self.assertEqual(printed.getvalue().split(" = ")[0], "ion_half_ua")
            self.assertEqual(len(printed.getvalue().splitlines()), 1)
            shutil.copy(os.path.join(CASES, "core_garbled.txt"), os.path.join(folder, "core.txt"))
            with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(SystemExit) as stop:
                core.main([])
            self.assertNotEqual(stop.exception.code, 0)
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main(verbosity=2)
