"""Tests that every bench's copy of the comparator tail is the comparator's own M4."""

import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCHES = ("benches/bias.sp", "benches/ilim.sp", "benches/model_core.sp", "benches/include/core_stage.spice")


class CopyError(ValueError):
    """A schematic or bench line that cannot be read as a tail device."""


def size(text):
    """w, l and ng of a device line or symbol attribute string, as numbers in um."""
    found = {}
    for key in ("w", "l", "ng"):
        match = re.search(rf"\b{key}=([0-9.]+)(u?)\b", text)
        if not match:
            raise CopyError(f"no {key} in: {text.strip()}")
        found[key] = float(match.group(1))
    return found["w"], found["l"], int(found["ng"])


def comparator_tail(schematic):
    """Size of M4, the comparator's tail, from the xschem file."""
    for line in schematic.splitlines():
        if line.startswith("C {") and "{name=M4 " in line:
            return size(line)
    raise CopyError("the comparator schematic has no M4")


def tail_copies(bench):
    """Gate node and size of every tail copy (an instance named xtail...) in a bench."""
    copies = []
    for line in bench.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xtail"):
            if len(fields) < 6 or fields[5] != "sg13_lv_pmos":
                raise CopyError(f"not a PMOS tail copy: {line.strip()}")
            copies.append((fields[2], size(line)))
    return copies


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


class TailCopyTest(unittest.TestCase):
    def test_benches_copy_m4_on_vlp(self):
        print("every xtail copy in the benches is the comparator's M4, gated from VLP")
        tail = comparator_tail(read("cells/comparator.sch"))
        self.assertEqual(tail, (3.0, 0.5, 3))
        for bench in BENCHES:
            copies = tail_copies(read(bench))
            self.assertTrue(copies, f"{bench} has no tail copy")
            for gate, copy in copies:
                self.assertIn(gate, ("vlp", "vlpr"), bench)
                self.assertEqual(copy, tail, bench)

    def test_drifted_copy_is_seen(self):
        print("a copy with the former 32 um tail differs from M4")
        tail = comparator_tail(read("cells/comparator.sch"))
        copies = tail_copies(read(os.path.join(CASES, "tail_copy_drifted.sp")))
        self.assertEqual(len(copies), 2)
        self.assertEqual(copies[0][1], tail)
        self.assertNotEqual(copies[1][1], tail)

    def test_garbled_copy_fails(self):
        print("a tail copy without its length fails")
        with self.assertRaises(CopyError):
            tail_copies("xtail1 0 vlp vin vin sg13_lv_pmos w=3u ng=3\n")

    def test_missing_m4_fails(self):
        print("a comparator schematic without M4 fails")
        with self.assertRaises(CopyError):
            comparator_tail("C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=1u w=8u ng=4}\n")


if __name__ == "__main__":
    unittest.main(verbosity=2)
