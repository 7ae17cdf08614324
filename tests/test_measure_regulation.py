"""Tests of the whole-circuit measurements."""

import os
import unittest

from measure import band, efficiency, settle, signal, supply, wave
from tests import wavefile

CASES = os.path.join(os.path.dirname(__file__), "cases")
US = 1e-6


def triangle_bump(centre, width, height):
    return lambda t: height * max(0.0, 1 - abs(t - centre) / width)


class SignalTest(unittest.TestCase):
    def test_mean_of_square_wave(self):
        print("mean of a 25% duty square wave")
        time = [0, 1, 1, 4, 4, 5, 5, 8]
        values = [2, 2, 0, 0, 2, 2, 0, 0]
        self.assertAlmostEqual(signal.mean(time, values, 0, 8), 0.5, places=9)

    def test_window_interpolates_ends(self):
        print("window ends are interpolated")
        self.assertAlmostEqual(signal.maximum([0, 10], [0, 10], 2, 3), 3.0)
        self.assertAlmostEqual(signal.minimum([0, 10], [0, 10], 2, 3), 2.0)

    def test_window_outside_fails(self):
        print("a window past the waveform fails")
        with self.assertRaises(wave.WaveError):
            signal.mean([0, 1], [0, 1], 0.5, 2)


class BandTest(unittest.TestCase):
    def band_of(self, high_at, low_at):
        base = 0.400
        columns = {"v(vout)": lambda t: base + triangle_bump(high_at, 1 * US, 0.025)(t) - triangle_bump(low_at, 1 * US, 0.025)(t)
                   + triangle_bump(2 * US, 1 * US, 0.2)(t)}
        path = wavefile.write(columns, wavefile.grid(80 * US, 0.05 * US))
        try:
            return band.measure(path, 16 * US, 76 * US)
        finally:
            os.remove(path)

    def test_highest_and_lowest_in_either_order(self):
        print("vout_max 425 mV and vout_min 375 mV, peak before dip and dip before peak")
        for high_at, low_at in ((20 * US, 50 * US), (50 * US, 20 * US)):
            highest, lowest = self.band_of(high_at, low_at)
            self.assertAlmostEqual(highest, 0.425, places=6)
            self.assertAlmostEqual(lowest, 0.375, places=6)

    def test_spike_before_window_is_ignored(self):
        print("the wake-up spike before the window is not counted")
        highest, _ = self.band_of(30 * US, 40 * US)
        self.assertLess(highest, 0.5)

    def test_missing_and_garbled_fail(self):
        print("missing and garbled files fail")
        for name in ("no_such_wave.txt", "garbled_wave.txt", "short_row_wave.txt"):
            with self.assertRaises(wave.WaveError):
                band.measure(os.path.join(CASES, name), 0, 1e-6)

    def test_missing_column_fails(self):
        print("a file without v(vout) fails")
        path = wavefile.write({"v(vin)": lambda t: 1.0}, wavefile.grid(10 * US, US))
        try:
            with self.assertRaises(wave.WaveError):
                band.measure(path, 0, 5 * US)
        finally:
            os.remove(path)


    def test_required_logic_level(self):
        print("a window is judged only where the named enable is high at the given time")
        columns = {"v(vout)": lambda t: 0.35, "en1c": lambda t: 1.2 if t > 50 * US else 0.0}
        path = wavefile.write(columns, wavefile.grid(70 * US, 0.1 * US))
        try:
            self.assertAlmostEqual(band.measure(path, 52 * US, 70 * US, "en1c", 55 * US)[1], 0.35)
            with self.assertRaises(wave.WaveError):
                band.measure(path, 52 * US, 70 * US, "en1c", 45 * US)
        finally:
            os.remove(path)


class LogTest(unittest.TestCase):
    def test_controller_that_never_loaded_fails(self):
        print("a run log in which d_cosim could not load the controller fails")
        with self.assertRaises(wave.WaveError):
            wave.check_log(os.path.join(CASES, "run_log_no_controller.txt"))

    def test_clean_log_passes(self):
        print("a run log without that message passes")
        wave.check_log(os.path.join(CASES, "run_log_clean.txt"))

    def test_missing_log_fails(self):
        print("a missing run log fails")
        with self.assertRaises(wave.WaveError):
            wave.check_log(os.path.join(CASES, "no_such_log.txt"))


class SettleTest(unittest.TestCase):
    def run_settle(self, vout, stop=60 * US, hold=10 * US):
        path = wavefile.write({"v(vout)": vout}, wavefile.grid(stop, 0.01 * US))
        try:
            return settle.measure(path, 1 * US, hold)
        finally:
            os.remove(path)

    def test_ramp_settles_at_band_entry(self):
        print("a ramp of 40 mV/us from release enters the band 9.25 us after release")
        value = self.run_settle(lambda t: min(0.4, max(0.0, (t - 1 * US) * 0.04e6)))
        self.assertAlmostEqual(value, 9.25, places=2)

    def test_overshoot_counts_until_it_returns(self):
        print("an overshoot to 450 mV that ends at 15 us sets the time, not the first entry")
        ramp = lambda t: min(0.4, max(0.0, (t - 1 * US) * 0.04e6))
        value = self.run_settle(lambda t: ramp(t) + triangle_bump(14 * US, 2 * US, 0.05)(t))
        # above 430 mV while the bump exceeds 30 mV, which ends at 14 + 2 * (1 - 30/50) us
        self.assertAlmostEqual(value, 14 + 0.8 - 1, places=2)

    def test_undershoot_counts_too(self):
        print("a dip to 350 mV ending at 20 us sets the time")
        ramp = lambda t: min(0.4, max(0.0, (t - 1 * US) * 0.04e6))
        value = self.run_settle(lambda t: ramp(t) - triangle_bump(19 * US, 1 * US, 0.05)(t))
        self.assertAlmostEqual(value, 19 + 0.4 - 1, places=2)

    def test_never_settled_fails(self):
        print("a rail that ends below the band fails")
        with self.assertRaises(wave.WaveError):
            self.run_settle(lambda t: 0.3)

    def test_short_hold_fails(self):
        print("a rail that enters the band too late to show that it stays fails")
        with self.assertRaises(wave.WaveError):
            self.run_settle(lambda t: 0.4 if t > 55 * US else 0.0)


class SupplyTest(unittest.TestCase):
    def test_mean_input_current(self):
        print("input current of 300 nA with a 10% pulse to 3.3 uA averages 600 nA")
        current = lambda t: -(3.3e-6 if (t % (10 * US)) < 1 * US else 0.3e-6)
        path = wavefile.write({"i(vin)": current}, wavefile.grid(40 * US, 0.01 * US))
        try:
            self.assertAlmostEqual(supply.measure(path, 0, 40 * US) * 1e9, 600, delta=2)
        finally:
            os.remove(path)

    def test_wrong_sign_fails(self):
        print("a source that takes current in fails")
        path = wavefile.write({"i(vin)": lambda t: 1e-6}, wavefile.grid(10 * US, US))
        try:
            with self.assertRaises(wave.WaveError):
                supply.measure(path, 0, 10 * US)
        finally:
            os.remove(path)


class EfficiencyTest(unittest.TestCase):
    def columns(self, en2g):
        return {
            "v(vin)": lambda t: 1.0,
            "i(vin)": lambda t: -4.8e-6 if t > 6 * US else -9e-6,
            "v(vout)": lambda t: 0.4 + (0.01 if (t % (2 * US)) < 1 * US else -0.01),
            "i(vmeter)": lambda t: 6e-6,
            "en1d": lambda t: 1.0,
            "en2g": en2g,
        }

    def run_efficiency(self, en2g, least=8 * US):
        path = wavefile.write(self.columns(en2g), wavefile.grid(20 * US, 0.05 * US))
        try:
            return efficiency.measure(path, 1 * US, least)
        finally:
            os.remove(path)

    def test_known_efficiency_and_ripple(self):
        print("2.4 uW out of 4.8 uW in after the return to 1/2 at 5 us is 50%, with 20 mV of ripple")
        value, ripple = self.run_efficiency(lambda t: 1.0 if t > 5 * US else 0.0)
        self.assertAlmostEqual(value, 50.0, delta=0.1)
        self.assertAlmostEqual(ripple, 20.0, delta=0.5)

    def test_window_follows_the_last_return(self):
        print("a second spell away from 1/2 moves the window past it")
        value, _ = self.run_efficiency(lambda t: 0.0 if t < 2 * US or 4 * US < t < 5 * US else 1.0)
        self.assertAlmostEqual(value, 50.0, delta=0.1)

    def test_early_window_counts_the_higher_input(self):
        print("a return at 1 us takes in the 9 uA input before 6 us and reads lower")
        value, _ = self.run_efficiency(lambda t: 1.0 if t > 1 * US else 0.0)
        self.assertLess(value, 45.0)

    def test_never_at_half_fails(self):
        print("a run that ends away from 1/2 fails")
        with self.assertRaises(wave.WaveError):
            self.run_efficiency(lambda t: 1.0 if t < 15 * US else 0.0)

    def test_short_window_fails(self):
        print("a return too late to leave the least window fails")
        with self.assertRaises(wave.WaveError):
            self.run_efficiency(lambda t: 1.0 if t > 14 * US else 0.0)


if __name__ == "__main__":
    unittest.main()
