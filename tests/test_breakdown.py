"""Tests of the block-by-block current from VIN."""

import math
import os
import unittest

from measure import breakdown, wave
from tests import wavefile

CASES = os.path.join(os.path.dirname(__file__), "cases")
US = 1e-6


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class TopTest(unittest.TestCase):
    def test_meters_in_the_vin_pin(self):
        print("the bias and the core, whose VIN is on a '+' line, each get a meter; the controller does not")
        text, meters = breakdown.top(read("breakdown_top.spice"))
        self.assertEqual(meters, ["vm_bias", "vm_core"])
        lines = text.splitlines()
        self.assertIn(".subckt sc_converter_meter VIN VSS VOUT VREF PD CLK VLOGIC", lines)
        self.assertIn("vm_bias VIN vin_bias 0", lines)
        self.assertIn("xbias vin_bias VSS PD vlp vlc bias", lines)
        self.assertIn("+ vin_core PD power_core", lines)
        self.assertEqual(lines.index("vm_core VIN vin_core 0") + 1, lines.index("xcore VSS VOUT vlp vlc p1 p1b"))
        self.assertIn("xcontroller VLOGIC VSS CLK PD cmp chk phi run", lines)
        self.assertEqual(lines[-1], ".ends sc_converter_meter")

    def test_unclosed_or_missing_top_fails(self):
        print("a top level without .ends, or without any instance on VIN, fails")
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.top(read("breakdown_unended.spice"))
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.top(read("breakdown_top.spice").replace("VIN", "VDD"))


class DeckTest(unittest.TestCase):
    def test_the_efficiency_deck_is_rewritten(self):
        print("the efficiency bench includes the metered top level and writes both meters")
        root = os.path.dirname(CASES)
        with open(os.path.join(root, "..", "benches", "efficiency.sp")) as handle:
            text = breakdown.deck(handle.read(), ["vm_bias", "vm_core"], "/x/sc_converter_meter.spice")
        self.assertIn(".include /x/sc_converter_meter.spice", text)
        self.assertNotIn("spice/sc_converter.spice", text)
        self.assertIn("xdut vin 0 vout vref pd clk vlogic sc_converter_meter", text)
        self.assertEqual(text.count("+ i(v.xdut.vm_bias) i(v.xdut.vm_core)"), 2)

    def test_deck_without_wrdata_fails(self):
        print("a deck that writes no efficiency.txt fails")
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.deck("title\n.include $ROOT/spice/sc_converter.spice\nxdut a b sc_converter\nsave v(a)\n",
                           ["vm_bias"], "/x.spice")


def waves(bias, core, vin_scale=1.0):
    """Columns of an efficiency run at 1/2 with the ripple of a 2 us sine and constant block currents."""
    return {
        "v(vin)": lambda t: 1.0,
        "i(vin)": lambda t: -vin_scale * (bias(t) + core(t)),
        "v(vout)": lambda t: 0.4 + 0.01 * math.sin(2 * math.pi * t / (2 * US)),
        "i(vmeter)": lambda t: 6e-6,
        "en1d": lambda t: 1.0,
        "en2g": lambda t: 1.0,
        "v(xdut.xcore.t1)": lambda t: 0.6,
        "v(xdut.xcore.b1)": lambda t: 0.2,
        "v(xdut.xcore.t2)": lambda t: 0.6,
        "v(xdut.xcore.b2)": lambda t: 0.2,
        "i(v.xdut.vm_bias)": bias,
        "i(v.xdut.vm_core)": core,
    }


def run(columns):
    return wavefile.measured(columns, wavefile.grid(30 * US, 0.01 * US),
                             lambda path: breakdown.measure(path, 1 * US, 10 * US))


class MeasureTest(unittest.TestCase):
    def test_known_currents(self):
        print("a bias of 0.3 uA and a core of 4 uA with a 50% pulse to 8 uA read 0.3, 4 and 4.3 uA")
        core = lambda t: 8e-6 if (t % (1 * US)) < 0.5 * US else 0.0
        blocks, total = run(waves(lambda t: 0.3e-6, core))
        self.assertAlmostEqual(blocks["bias"] * 1e6, 0.3, places=3)
        self.assertAlmostEqual(blocks["core"] * 1e6, 4.0, delta=0.01)
        self.assertAlmostEqual(total * 1e6, 4.3, delta=0.01)

    def test_swapped_meter_fails(self):
        print("a meter that reads the bias's current with the wrong sign fails")
        with self.assertRaises(wave.WaveError):
            run(waves(lambda t: -0.3e-6, lambda t: 4e-6))

    def test_blocks_that_do_not_add_up_fail(self):
        print("blocks that add up to half of VIN's current fail")
        with self.assertRaises(wave.WaveError):
            run(waves(lambda t: 0.3e-6, lambda t: 4e-6, vin_scale=2.0))

    def test_missing_meters_and_garbled_fail(self):
        print("a run without meters, a garbled file and a missing file fail")
        columns = waves(lambda t: 0.3e-6, lambda t: 4e-6)
        del columns["i(v.xdut.vm_bias)"], columns["i(v.xdut.vm_core)"]
        with self.assertRaises(wave.WaveError):
            run(columns)
        for name in ("garbled_wave.txt", "no_such_wave.txt"):
            with self.assertRaises(wave.WaveError):
                breakdown.measure(os.path.join(CASES, name), 1 * US, 10 * US)


if __name__ == "__main__":
    unittest.main()
