"""Tests of the model bench's figures: comparator block run, plant settings and the Vout comparison."""

import os
import tempfile
import unittest

from measure import model, wave
from tests import test_measure_comparator as comparator_bench
from tests import wavefile

CASES = os.path.join(os.path.dirname(__file__), "cases")
US = 1e-6


def triangle(low, high, period):
    """A triangle wave from low to high and back, starting at low."""
    def value(time):
        share = (time % period) / period
        return low + (high - low) * (2 * share if share < 0.5 else 2 - 2 * share)
    return value


def outside_window(inner):
    """inner inside the judged window, 0 V before it and 0.6 V after it."""
    def value(time):
        if time < model.START:
            return 0.0
        if time > model.STOP:
            return 0.6
        return inner(time)
    return value


class ComparatorFigures(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\n  synthetic comparator run with a different offset, hysteresis and delay at each level")
        units = {
            350: comparator_bench.Comparator(350, -0.006, 0.015, 50e-9, 70e-9),
            400: comparator_bench.Comparator(400, -0.0055, 0.016, 80e-9, 60e-9),
            500: comparator_bench.Comparator(500, -0.007, 0.012, 45e-9, 45e-9),
        }
        with tempfile.TemporaryDirectory() as folder:
            comparator_bench.write(folder, units)
            cls.figures = model.comparator_figures(os.path.join(folder, "comparator.txt"))

    def test_offset_and_hysteresis(self):
        print("trip centre against Vref and hysteresis in mV at each level")
        for level, offset, hysteresis in ((350, -6.0, 15.0), (400, -5.5, 16.0), (500, -7.0, 12.0)):
            self.assertAlmostEqual(self.figures[level]["cmp_offset_mv"], offset, delta=0.01)
            self.assertAlmostEqual(self.figures[level]["hysteresis_mv"], hysteresis, delta=0.01)

    def test_delays_kept_apart(self):
        print("rise and fall delays in ns, each edge its own")
        for level, rise, fall in ((350, 50.0, 70.0), (400, 80.0, 60.0), (500, 45.0, 45.0)):
            self.assertAlmostEqual(self.figures[level]["cmp_rise_delay_ns"], rise, delta=0.2)
            self.assertAlmostEqual(self.figures[level]["cmp_fall_delay_ns"], fall, delta=0.2)

    def test_supply_worse_state_both_orders(self):
        print("comparator supply is the higher static state, whichever state draws more")
        self.assertAlmostEqual(self.figures[400]["comparator_ua"], 0.55, delta=1e-4)
        with tempfile.TemporaryDirectory() as folder:
            comparator_bench.write(folder, comparator_bench.standard(), supply_low=0.62e-6, supply_high=0.3e-6)
            figures = model.comparator_figures(os.path.join(folder, "comparator.txt"))
        self.assertAlmostEqual(figures[400]["comparator_ua"], 0.62, delta=1e-4)

    def test_missing_and_garbled(self):
        print("a missing or garbled comparator run fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(wave.WaveError):
                model.comparator_figures(os.path.join(folder, "comparator.txt"))
        with self.assertRaises(wave.WaveError):
            model.comparator_figures(os.path.join(CASES, "comparator_garbled", "comparator.txt"))


class PlantFigures(unittest.TestCase):

    def test_level_picks_its_own_figures(self):
        print("a run at each Vref takes the switches and comparator of that level")
        core = {"limiter_a_4_ua": 16.2, "limiter_b_4_ua": 15.1, "cout_pf": 400.0}
        for level, scale in ((350, 1.0), (400, 2.0), (500, 3.0)):
            for switch in ("c_low", "c_high", "d", "e", "f", "g", "h", "i"):
                core[f"r_{switch}_kohm_{level}"] = scale * (1 + "c_low c_high d e f g h i".split().index(switch))
        comparators = {level: {"cmp_offset_mv": -level / 100, "cmp_rise_delay_ns": level / 10}
                       for level in (350, 400, 500)}
        for level, scale in ((350, 1.0), (400, 2.0), (500, 3.0)):
            figures = model.plant_figures(core, comparators, level)
            self.assertEqual(figures["r_c_low_kohm"], scale * 1)
            self.assertEqual(figures["r_c_high_kohm"], scale * 2)
            self.assertEqual(figures["r_i_kohm"], scale * 8)
            self.assertEqual(figures["cmp_offset_mv"], -level / 100)
            self.assertEqual(figures["ilim_ua"], 16.2)
            self.assertEqual(figures["cout_pf"], 400.0)
            self.assertFalse(any(name.endswith(("_350", "_400", "_500")) for name in figures))


class VoutFigures(unittest.TestCase):

    def test_mean_of_window_only(self):
        print("mean Vout of a 380 to 410 mV triangle is 395 mV, whatever lies outside 24 to 84 us")
        vout = outside_window(triangle(0.380, 0.410, 1 * US))
        found = wavefile.measured({"v(vout)": vout}, wavefile.grid(90 * US, 10e-9), model.mean_vout)
        self.assertAlmostEqual(found, 0.395, delta=1e-5)

    def test_mean_error_sign_free(self):
        print("the mean error is the distance between two means, 3 mV either way")
        low = wavefile.measured({"v(vout)": lambda time: 0.397}, wavefile.grid(90 * US, 100e-9), model.mean_vout)
        high = wavefile.measured({"v(vout)": lambda time: 0.400}, wavefile.grid(90 * US, 100e-9), model.mean_vout)
        self.assertAlmostEqual(abs(low - high) * 1e3, 3.0, delta=1e-6)

    def test_largest_distance_both_orders(self):
        print("largest distance from Vref takes the worse side: 25 mV below, then 25 mV above")
        below = outside_window(triangle(0.475, 0.515, 2 * US))
        above = outside_window(triangle(0.485, 0.525, 2 * US))
        for vout in (below, above):
            found = wavefile.measured({"v(vout)": vout}, wavefile.grid(90 * US, 10e-9),
                                      lambda path: model.largest_distance(path, 0.500))
            self.assertAlmostEqual(found, 0.025, delta=1e-5)

    def test_missing_and_garbled(self):
        print("a missing or garbled model waveform fails")
        with self.assertRaises(wave.WaveError):
            model.mean_vout(os.path.join(CASES, "no_such_model.txt"))
        with self.assertRaises(wave.WaveError):
            model.largest_distance(os.path.join(CASES, "garbled_wave.txt"), 0.4)

    def test_short_waveform(self):
        print("a model run that ends before 84 us fails")
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"v(vout)": lambda time: 0.4}, wavefile.grid(60 * US, 100e-9), model.mean_vout)


class LatencyFigure(unittest.TestCase):

    def test_longest_stop_in_window(self):
        print("loop latency is the longest stop inside 24 to 84 us, 60 ns before the window and 130 ns after it ignored")
        def latency(time):
            if time < model.START:
                return 60.0
            if time > model.STOP:
                return 130.0
            return 55.0 if time < 50 * US else 72.5
        found = wavefile.measured({"v(vout)": lambda time: 0.4, "latency_ns": latency},
                                  wavefile.grid(90 * US, 100e-9), model.loop_latency)
        self.assertAlmostEqual(found, 72.5, delta=1e-9)

    def test_no_stop_fails(self):
        print("a run in which the stage never stopped fails")
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"v(vout)": lambda time: 0.4, "latency_ns": lambda time: 0.0},
                              wavefile.grid(90 * US, 100e-9), model.loop_latency)

    def test_missing_column_fails(self):
        print("a model waveform without the latency fails")
        with self.assertRaises(wave.WaveError):
            wavefile.measured({"v(vout)": lambda time: 0.4}, wavefile.grid(90 * US, 100e-9), model.loop_latency)


class RunChecks(unittest.TestCase):

    def test_stopped_and_resumed_run_passes(self):
        print("a log with a stop and resume and no error passes")
        model.check_run_log(os.path.join(CASES, "model_log_clean.txt"))

    def test_error_lines_fail(self):
        print("a log with an error or a step that became too small fails")
        for name in ("model_log_error.txt", "model_log_timestep.txt"):
            with self.assertRaises(wave.WaveError):
                model.check_run_log(os.path.join(CASES, name))

    def test_missing_log_fails(self):
        print("a missing log fails")
        with self.assertRaises(wave.WaveError):
            model.check_run_log(os.path.join(CASES, "no_such_log.txt"))

    def test_project_includes_inlined(self):
        print("a deck's project includes are inlined with their paths resolved")
        text = model.expand(".include $ROOT/benches/include/load.spice\nxload out 0 feed load_sink\n")
        self.assertIn(".subckt load_sink", text)
        self.assertNotIn("$ROOT", text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
