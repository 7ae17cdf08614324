"""Tests of the limiter current measurement."""

import os
import shutil
import sys
import tempfile
import unittest

from measure import ilim, wave
from tests import wavefile

CASES = os.path.join(os.path.dirname(__file__), "cases")
US = 1e-6
START = 10 * US
STOP = 12 * US


def start_up_then_ripple(time):
    """Large start-up current for 5 us, then 15 uA with a 2 uA square ripple of 100 ns period."""
    if time < 5 * US:
        return 80e-6
    return 15e-6 + (1e-6 if int(time / 50e-9) % 2 == 0 else -1e-6)


def figures(columns, samples):
    """Write ilim.txt into a run folder and return the printed figures."""
    folder = tempfile.mkdtemp()
    try:
        shutil.move(wavefile.write(columns, samples), os.path.join(folder, "ilim.txt"))
        return run_main(folder)
    finally:
        shutil.rmtree(folder)


def run_main(folder):
    arguments = sys.argv
    sys.argv = ["ilim", "--start", str(START), "--stop", str(STOP)]
    try:
        return wavefile.printed_figures(ilim.main, folder)
    finally:
        sys.argv = arguments


class MeanTest(unittest.TestCase):
    def test_window_mean_in_microamperes(self):
        print("mean of a rippled 15 uA current, start-up excluded, printed in uA")
        found = figures({"i(vlims)": start_up_then_ripple}, wavefile.grid(12 * US, 5e-9))
        self.assertAlmostEqual(found["ilim_ua"][0], 15.0, delta=0.01)

    def test_only_the_window_counts(self):
        print("a current that steps from 10 to 20 uA at 11 us averages 15 uA over 10 to 12 us")
        step = {"i(vlims)": lambda t: 10e-6 if t < 11 * US else 20e-6}
        self.assertAlmostEqual(wavefile.measured(step, wavefile.grid(12 * US, 5e-9),
                                                 lambda path: ilim.measure(path, START, STOP)), 15e-6, delta=0.02e-6)
        late = wavefile.measured(step, wavefile.grid(12 * US, 5e-9), lambda path: ilim.measure(path, 11.5 * US, STOP))
        self.assertAlmostEqual(late, 20e-6, delta=0.02e-6)

    def test_wrong_sign_fails(self):
        print("a current flowing back into VIN fails")
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"i(vlims)": lambda t: -15e-6}, wavefile.grid(12 * US, 5e-9),
                              lambda path: ilim.measure(path, START, STOP))


class BadInputTest(unittest.TestCase):
    def test_missing_file_fails(self):
        print("a missing waveform file fails")
        folder = tempfile.mkdtemp()
        try:
            with self.assertRaises(SystemExit):
                run_main(folder)
        finally:
            shutil.rmtree(folder)

    def test_garbled_file_fails(self):
        print("a garbled waveform file fails")
        with self.assertRaises(SystemExit):
            run_main(os.path.join(CASES, "ilim_garbled"))

    def test_missing_column_fails(self):
        print("a file without the limiter current fails")
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"i(vtail)": lambda t: 15e-6}, wavefile.grid(12 * US, 5e-9),
                              lambda path: ilim.measure(path, START, STOP))

    def test_short_run_fails(self):
        print("a run that ends before the window fails")
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"i(vlims)": lambda t: 15e-6}, wavefile.grid(8 * US, 5e-9),
                              lambda path: ilim.measure(path, START, STOP))


if __name__ == "__main__":
    unittest.main(verbosity=2)
