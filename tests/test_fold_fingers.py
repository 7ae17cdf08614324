"""Tests of the finger folding of extracted netlists."""

import contextlib
import io
import os
import tempfile
import unittest

from layout import fold_fingers

CASES = os.path.join(os.path.dirname(__file__), "cases")


def device(text, name):
    """Nodes and parameters of one device line of a folded netlist."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields[1:5], dict(field.split("=", 1) for field in fields[6:])
    raise AssertionError(f"{name} not in the folded netlist")


class FoldTest(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "fold_fingers.spice")) as handle:
            self.text = handle.read()

    def test_parallel_fingers_fold_and_junctions_follow_the_drain(self):
        folded, before, after = fold_fingers.fold(self.text)
        print(f"folded {before} fingers into {after} devices")
        self.assertEqual((before, after), (5, 4))
        nodes, params = device(folded, "X0")
        self.assertEqual(nodes, ["A", "G", "VIN", "VIN"])
        self.assertEqual(params["ng"], "2")
        self.assertAlmostEqual(fold_fingers.number(params["w"]), 2e-6)
        self.assertEqual(params["l"], "0.5u")

        # X1 is written source first, so its as joins the drain A
        self.assertAlmostEqual(fold_fingers.number(params["ad"]), 0.4e-12)
        self.assertAlmostEqual(fold_fingers.number(params["as"]), 0.4e-12)
        self.assertAlmostEqual(fold_fingers.number(params["pd"]), 2.8e-6)
        self.assertAlmostEqual(fold_fingers.number(params["ps"]), 2.8e-6)

    def test_other_drain_or_gate_stays_apart(self):
        folded, _, _ = fold_fingers.fold(self.text)
        _, params = device(folded, "X2")
        self.assertEqual(params["ng"], "1")
        _, params = device(folded, "X3")
        self.assertEqual(params["ng"], "1")
        _, params = device(folded, "X4")
        self.assertEqual(params["ng"], "1")
        self.assertIn("C0 A VSS 1.5f", folded)

    def test_order_of_fingers_does_not_matter(self):
        lines = self.text.splitlines()
        swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
        folded, _, _ = fold_fingers.fold(swapped)
        nodes, params = device(folded, "X1")
        self.assertEqual(nodes, ["VIN", "G", "A", "VIN"])
        self.assertAlmostEqual(fold_fingers.number(params["ad"]), 0.4e-12)
        self.assertAlmostEqual(fold_fingers.number(params["ps"]), 2.8e-6)

    def test_garbled_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "out.spice")
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors):
                status = fold_fingers.main([os.path.join(CASES, "fold_fingers_garbled.spice"), output])
            print(errors.getvalue().strip())
            self.assertEqual(status, 1)
            self.assertFalse(os.path.exists(output))

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors):
                status = fold_fingers.main([os.path.join(folder, "none.spice"),
                                            os.path.join(folder, "out.spice")])
            self.assertEqual(status, 1)

    def test_netlist_without_transistors_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "caps.spice")
            with open(source, "w") as handle:
                handle.write(".subckt caps A B\nC0 A B 1f\n.ends caps\n")
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors):
                status = fold_fingers.main([source, os.path.join(folder, "out.spice")])
            self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
