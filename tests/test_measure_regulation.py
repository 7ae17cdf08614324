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
        return wavefile.measured(columns, wavefile.grid(80 * US, 0.05 * US),
                                 lambda path: band.measure(path, 16 * US, 76 * US))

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
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"v(vin)": lambda t: 1.0}, wavefile.grid(10 * US, US),
                              lambda path: band.measure(path, 0, 5 * US))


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
        return wavefile.measured({"v(vout)": vout}, wavefile.grid(stop, 0.01 * US),
                                 lambda path: settle.measure(path, 1 * US, hold))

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
        value = wavefile.measured({"i(vin)": current}, wavefile.grid(40 * US, 0.01 * US),
                                  lambda path: supply.measure(path, 0, 40 * US))
        self.assertAlmostEqual(value * 1e9, 600, delta=2)

    def test_wrong_sign_fails(self):
        print("a source that takes current in fails")
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"i(vin)": lambda t: 1e-6}, wavefile.grid(10 * US, US),
                              lambda path: supply.measure(path, 0, 10 * US))


# flying capacitors at 0.45 V each, storing the same energy throughout
PLATES = {
    "v(xdut.xcore.t1)": lambda t: 0.85,
    "v(xdut.xcore.b1)": lambda t: 0.4,
    "v(xdut.xcore.t2)": lambda t: 0.85,
    "v(xdut.xcore.b2)": lambda t: 0.4,
}


class EfficiencyTest(unittest.TestCase):
    def columns(self, en2g):
        return {
            "v(vin)": lambda t: 1.0,
            "i(vin)": lambda t: -4.8e-6 if t > 6 * US else -9e-6,
            "v(vout)": lambda t: 0.4 + (0.01 if (t % (2 * US)) < 1 * US else -0.01),
            "i(vmeter)": lambda t: 6e-6,
            "en1d": lambda t: 1.0,
            "en2g": en2g,
            **PLATES,
        }

    def run_efficiency(self, en2g, least=8 * US):
        return wavefile.measured(self.columns(en2g), wavefile.grid(20 * US, 0.05 * US),
                                 lambda path: efficiency.measure(path, 1 * US, least))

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

    def bursts(self, stop, vout=None, burst_charge=None, plates=None):
        """Bursts of 9.6 pC every 2 us from Vin 1.0 V, 6 uA out at a mean 400 mV: 50%.

        Each burst draws its charge in the first 0.08 us of the 0.2 us in which
        Vout rises, so that it ends before Vout crosses its middle.
        """
        period, burst, draw = 2 * US, 0.2 * US, 0.08 * US
        burst_charge = burst_charge or (lambda t: 9.6e-12)

        def sawtooth(t):
            phase = t % period
            if phase < burst:
                return 0.39 + 0.02 * phase / burst
            return 0.41 - 0.02 * (phase - burst) / (period - burst)

        columns = {
            "v(vin)": lambda t: 1.0,
            "i(vin)": lambda t: -burst_charge(t) / draw if (t % period) < draw else 0.0,
            "v(vout)": vout or sawtooth,
            "i(vmeter)": lambda t: 6e-6,
            "en1d": lambda t: 1.0,
            "en2g": lambda t: 1.0 if t > 5 * US else 0.0,
            **(plates or PLATES),
        }
        return wavefile.measured(columns, wavefile.grid(stop, 0.005 * US),
                                 lambda path: efficiency.measure(path, 1 * US, 8 * US))

    def test_window_holds_whole_ripple_cycles(self):
        print("a run that ends inside a burst, or after it, still reads 50% over whole ripple cycles")
        inside, _ = self.bursts(20.1 * US)
        after, _ = self.bursts(21.0 * US)
        self.assertAlmostEqual(inside, 50.0, delta=0.3)
        self.assertAlmostEqual(after, 50.0, delta=0.3)

    def test_steps_inside_a_burst_count_once(self):
        print("a burst that dips back below the middle between its steps still reads 50%")
        period, burst = 2 * US, 0.2 * US

        def stepped(t):
            phase = t % period
            if phase < burst:
                # two steps with a 4 mV dip between them, just above the 400 mV middle
                rise = 0.02 * phase / burst
                return 0.39 + rise - (0.004 if 0.55 < phase / burst < 0.65 else 0.0)
            return 0.41 - 0.02 * (phase - burst) / (period - burst)

        value, _ = self.bursts(20.19 * US, stepped)
        self.assertAlmostEqual(value, 50.0, delta=0.3)

    def test_window_ends_store_equal_energy(self):
        print("bursts of 14.4 and 4.8 pC in turn, the heavy ones leaving the flying capacitors at 0.5 V"
              " and the light ones at 0.4 V, read 50% over an even count of cycles")
        cycle = lambda t: int(t // (2 * US))
        heavy = lambda t: cycle(t) % 2 == 1
        plates = {
            "v(xdut.xcore.t1)": lambda t: 0.5 if heavy(t) else 0.4,
            "v(xdut.xcore.b1)": lambda t: 0.0,
            "v(xdut.xcore.t2)": lambda t: 0.9 if heavy(t) else 0.8,
            "v(xdut.xcore.b2)": lambda t: 0.4,
        }
        # the rising crossings from 6.1 to 20.1 us hold seven bursts, three of them heavy: 53.8%
        value, _ = self.bursts(20.15 * US, burst_charge=lambda t: 14.4e-12 if heavy(t) else 4.8e-12, plates=plates)
        self.assertAlmostEqual(value, 50.0, delta=0.3)

    def test_missing_plate_fails(self):
        print("a run without the flying capacitors' plates fails")
        plates = dict(PLATES)
        del plates["v(xdut.xcore.b2)"]
        with self.assertRaises(wave.WaveError):
            self.bursts(20 * US, plates=plates)

    def test_no_ripple_cycle_fails(self):
        print("a Vout that never falls back through its middle has no whole cycle and fails")
        with self.assertRaises(wave.WaveError):
            self.bursts(20 * US, lambda t: 0.39 + 0.001 * t / US)


if __name__ == "__main__":
    unittest.main()
