"""Tests of the bias start-up measurement."""

import math
import os
import tempfile
import unittest

from tests import wavefile
from measure import bias, wave

CASES = os.path.join(os.path.dirname(__file__), "cases")
COLUMNS = ["time", "v(vin)", "v(pd)", "v(vlp)", "v(vlc)", "v(vr)", "v(vlpr)", "v(vlcr)",
           "i(vbiasi)", "i(vtail)", "i(vtailr)", "i(vlims)"]
RELEASE = 2e-6
RAMP_END = 3e-6
STOP = 20e-6
STEP = 2e-9


def approach(time, start, initial, final, tau):
    """Exponential settling from initial to final, starting at start."""
    if time < start:
        return initial
    return final + (initial - final) * math.exp(-(time - start) / tau)


def waves(tail_tau, vlp_tau, ramp_tail_tau=0.4e-6, ramp_vlp_tau=0.2e-6, pd_falls=True, vlc_tau=0.2e-6):
    """Synthetic bias run: PD released at 2 us, Vin ramped to 1 V by 3 us.

    VLC settles 0.15 V below VLP, by default sooner than the tail and VLP.
    """
    rows = []
    count = int(round(STOP / STEP))
    ramp_ready = RAMP_END - 0.2e-6
    for index in range(count + 1):
        time = index * STEP
        pd = 1.0 if time < RELEASE or not pd_falls else 0.0
        ramp = min(max((time - 1e-6) / 2e-6, 0.0), 1.0)
        rows.append([
            time, 1.0, pd,
            approach(time, RELEASE, 1.0, 0.65, vlp_tau),
            approach(time, RELEASE, 1.0, 0.50, vlc_tau),
            ramp,
            approach(time, ramp_ready, 0.9, 0.65, ramp_vlp_tau),
            approach(time, ramp_ready, 0.9, 0.50, ramp_vlp_tau),
            5e-9 if time < RELEASE else 0.22e-6,
            approach(time, RELEASE, 0.0, 400e-9, tail_tau),
            approach(time, ramp_ready, 0.0, 400e-9, ramp_tail_tau),
            approach(time, RELEASE, 0.0, 30e-6, vlp_tau),
        ])
    return rows


def write(folder, rows, columns=COLUMNS):
    with open(os.path.join(folder, "bias.txt"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(folder):
    """Run the post script on a folder and return its figures."""
    return {name: values[-1] for name, values in wavefile.printed_figures(bias.measure, folder).items()}


class SettleTime(unittest.TestCase):

    def test_exponential(self):
        """settle_time: 10% band of an exponential is reached after tau ln 10"""
        times = [index * 1e-9 for index in range(5001)]
        values = [approach(time, 1e-6, 0.0, 1.0, 0.5e-6) for time in times]
        found = bias.settle_time(times, values, 1.0, 0.1, 1e-6)
        print(f"\n  settle time {found * 1e6:.4f} us, expected {0.5 * math.log(10):.4f} us")
        self.assertAlmostEqual(found, 0.5e-6 * math.log(10), delta=5e-9)

    def test_leaves_band_again(self):
        """settle_time: an excursion after first entry counts, the last exit wins"""
        times = [index * 1e-8 for index in range(1001)]
        values = [0.0 if time < 1e-6 else (1.3 if 4e-6 <= time < 5e-6 else 1.0) for time in times]
        found = bias.settle_time(times, values, 1.0, 0.1, 1e-6)
        print(f"\n  settle time {found * 1e6:.3f} us, expected 4.0 us")
        self.assertAlmostEqual(found, 4e-6, delta=2e-8)

    def test_never_settles(self):
        """settle_time: a signal outside the band at the last sample fails"""
        times = [index * 1e-8 for index in range(100)]
        with self.assertRaises(wave.WaveError):
            bias.settle_time(times, [0.0] * 100, 1.0, 0.1, 0.0)


class StartUp(unittest.TestCase):

    def test_tail_later(self):
        """startup_us follows the tail when the tail settles last"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waves(tail_tau=0.5e-6, vlp_tau=0.3e-6))
            figures = run(folder)
        expected = 0.5 * math.log(10)
        print(f"\n  startup_us {figures['startup_us']:.4f}, expected {expected:.4f}")
        self.assertAlmostEqual(figures["startup_us"], expected, delta=0.01)

    def test_vlp_later(self):
        """startup_us follows VLP (10 mV band) when VLP settles last"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waves(tail_tau=0.3e-6, vlp_tau=0.5e-6))
            figures = run(folder)
        expected = 0.5 * math.log(0.35 / 0.010)
        print(f"\n  startup_us {figures['startup_us']:.4f}, expected {expected:.4f}")
        self.assertAlmostEqual(figures["startup_us"], expected, delta=0.01)

    def test_vlc_later(self):
        """startup_us follows VLC (10 mV band, 0.5 V step) when VLC settles last"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waves(tail_tau=0.3e-6, vlp_tau=0.3e-6, vlc_tau=0.6e-6))
            figures = run(folder)
        expected = 0.6 * math.log(0.50 / 0.010)
        print(f"\n  startup_us {figures['startup_us']:.4f}, expected {expected:.4f}")
        self.assertAlmostEqual(figures["startup_us"], expected, delta=0.01)

    def test_ramp_and_currents(self):
        """ramp_startup_us counts from 90% of the ramp, currents keep their units"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waves(tail_tau=0.3e-6, vlp_tau=0.3e-6, ramp_tail_tau=0.6e-6, ramp_vlp_tau=0.2e-6))
            figures = run(folder)
        ready = RAMP_END - 0.2e-6
        expected = (ready + 0.6e-6 * math.log(10) - 2.8e-6) * 1e6
        print(f"\n  ramp_startup_us {figures['ramp_startup_us']:.4f}, expected {expected:.4f}")
        self.assertAlmostEqual(figures["ramp_startup_us"], expected, delta=0.01)
        self.assertAlmostEqual(figures["pd_na"], 5.0, delta=0.01)
        self.assertAlmostEqual(figures["iin_ua"], 0.22, delta=1e-4)
        self.assertAlmostEqual(figures["itail_na"], 400.0, delta=0.1)
        self.assertAlmostEqual(figures["ilim_ua"], 15.0, delta=0.01)
        self.assertAlmostEqual(figures["vlp_mv"], 650.0, delta=0.1)
        self.assertAlmostEqual(figures["vlc_mv"], 500.0, delta=0.1)


class BadInput(unittest.TestCase):

    def test_missing_file(self):
        """a missing waveform file fails"""
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(wave.WaveError):
                run(folder)

    def test_garbled_file(self):
        """a garbled waveform file fails"""
        with self.assertRaises(wave.WaveError):
            run(os.path.join(CASES, "bias_garbled"))

    def test_missing_column(self):
        """a file without the VLP column fails"""
        with tempfile.TemporaryDirectory() as folder:
            rows = [row[:3] + row[4:] for row in waves(0.3e-6, 0.3e-6)]
            write(folder, rows, COLUMNS[:3] + COLUMNS[4:])
            with self.assertRaises(wave.WaveError):
                run(folder)

    def test_missing_vlc(self):
        """a file without the VLC column fails"""
        with tempfile.TemporaryDirectory() as folder:
            rows = [row[:4] + row[5:] for row in waves(0.3e-6, 0.3e-6)]
            write(folder, rows, COLUMNS[:4] + COLUMNS[5:])
            with self.assertRaises(wave.WaveError):
                run(folder)

    def test_no_release(self):
        """a run in which PD never falls fails"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waves(0.3e-6, 0.3e-6, pd_falls=False))
            with self.assertRaises(wave.WaveError):
                run(folder)



class NotStarted(unittest.TestCase):

    def check_bound(self, rows):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, rows)
            figures = run(folder)
        expected = (STOP - RELEASE) * 1e6
        print(f"\n  startup_us {figures['startup_us']:.4f}, expected the bound {expected:.4f}")
        self.assertAlmostEqual(figures["startup_us"], expected, delta=0.01)
        return figures

    def test_vlp_still_moving(self):
        """a VLP still moving at the end of the run reads as the run's length after the release"""
        figures = self.check_bound(waves(tail_tau=0.3e-6, vlp_tau=5e-6))
        self.assertLess(figures["ramp_startup_us"], 2.0)

    def test_vlc_still_moving(self):
        """a VLC still moving at the end of the run reads as the run's length after the release"""
        self.check_bound(waves(tail_tau=0.3e-6, vlp_tau=0.3e-6, vlc_tau=5e-6))

    def test_never_started(self):
        """a tail current that stays at zero reads as the run's length after the release"""
        rows = waves(tail_tau=0.3e-6, vlp_tau=0.3e-6)
        for row in rows:
            row[9] = 0.0
        self.check_bound(rows)

    def test_leakage_only(self):
        """a tail current flat at 13 pA of leakage reads as the run's length after the release"""
        rows = waves(tail_tau=0.3e-6, vlp_tau=0.3e-6)
        for row in rows:
            row[9] = 13e-12
        self.check_bound(rows)

    def test_ramp_still_moving(self):
        """a ramp start-up still moving at the end reads as the run's length after the ramp"""
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waves(tail_tau=0.3e-6, vlp_tau=0.3e-6, ramp_vlp_tau=5e-6))
            figures = run(folder)
        ramp_done = 1e-6 + 0.9 * 2e-6
        expected = (STOP - ramp_done) * 1e6
        print(f"\n  ramp_startup_us {figures['ramp_startup_us']:.4f}, expected the bound {expected:.4f}")
        self.assertAlmostEqual(figures["ramp_startup_us"], expected, delta=0.01)
        self.assertLess(figures["startup_us"], 2.0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
