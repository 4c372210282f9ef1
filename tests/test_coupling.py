#!/usr/bin/env python3
# ============================================================================
# test_coupling.py -- cases for the coupling measurement
# ============================================================================

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE   = Path(__file__).resolve().parent
SCRIPT = HERE / "coupling.py"

sys.path.insert(0, str(HERE))

import coupling  # noqa: E402

HEADER = "* t, extracted by Magic\n.subckt t outp outn vss\n"
FOOTER = ".ends t\n"


def run(text, nets="outp,outn", name="t.spice", extra=(), env=None):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / name
        if text is not None:
            path.write_text(text)
        result = subprocess.run([sys.executable, str(SCRIPT), str(path), nets, *extra], capture_output=True, text=True, env=env)
    return result.returncode, result.stdout


def netlist(*lines):
    return HEADER + "".join(line + "\n" for line in lines) + FOOTER


class Coupling(unittest.TestCase):
    def test_sums_both_orders_of_a_pair(self):
        code, out = run(netlist("C1 outp a 1e-15", "C2 a outp 2f", "C3 outn vss 4e-15"))
        self.assertEqual(code, 0, out)
        self.assertIn("coupling: outp a 3.000 fF", out)
        self.assertIn("coupling: outn vss 4.000 fF", out)

    def test_greatest_first_in_both_orders(self):
        for lines in (("C1 outp a 1e-15", "C2 outp b 5e-15"), ("C2 outp b 5e-15", "C1 outp a 1e-15")):
            code, out = run(netlist(*lines, "C3 outn vss 1f"))
            self.assertEqual(code, 0, out)
            rows = [line for line in out.splitlines() if line.startswith("coupling: outp ") and "fF" in line and "to nets" not in line]
            self.assertEqual(rows[0], "coupling: outp b 5.000 fF")
            self.assertEqual(rows[1], "coupling: outp a 1.000 fF")

    def test_total_leaves_out_vss_and_the_chosen_nets(self):
        code, out = run(netlist("C1 outp a 1f", "C2 outp vss 7f", "C3 outp outn 2f", "C4 outn b 0.5f"))
        self.assertEqual(code, 0, out)
        self.assertIn("coupling: outp to nets other than vss and outp,outn: 1.000 fF", out)
        self.assertIn("coupling: outn to nets other than vss and outp,outn: 0.500 fF", out)

    def test_missing_netlist_fails(self):
        code, out = run(None)
        self.assertEqual(code, 1)
        self.assertIn("coupling failed:", out)

    def test_garbled_capacitor_fails(self):
        code, out = run(netlist("C1 outp a", "C2 outn vss 1f"))
        self.assertEqual(code, 1)
        self.assertIn("two nets and a value", out)

    def test_unparsed_value_fails(self):
        code, out = run(netlist("C1 outp a one", "C2 outn vss 1f"))
        self.assertEqual(code, 1)
        self.assertIn("not a capacitance", out)

    def test_negative_value_fails(self):
        code, out = run(netlist("C1 outp a -1f", "C2 outn vss 1f"))
        self.assertEqual(code, 1)
        self.assertIn("negative", out)

    def test_net_without_capacitor_fails(self):
        code, out = run(netlist("C1 outp a 1f"))
        self.assertEqual(code, 1)
        self.assertIn("net outn has no capacitor", out)

    def test_file_without_subcircuit_fails(self):
        code, out = run("C1 outp a 1f\nC2 outn a 1f\n")
        self.assertEqual(code, 1)
        self.assertIn("no .subckt", out)

    def test_missing_argument_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class Second(unittest.TestCase):
    LINES = ("C1 outp a 1f", "C2 a outp 2f", "C3 outp b 5f", "C4 a b 7f", "C5 outn vss 1f", "C6 outp vss 3f")

    def test_ngspice_agrees_with_the_sum(self):
        code, out = run(netlist(*self.LINES), extra=("--second", "outp", "a"))
        self.assertEqual(code, 0, out)
        self.assertIn("second calculation outp a: summed 3.0000 fF", out)

    def test_ngspice_reads_the_driven_pair_alone(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.spice"
            path.write_text(netlist(*self.LINES))
            found = coupling.capacitors(str(path))
        self.assertAlmostEqual(coupling.simulated(found, "outp", "b") * 1e15, 5.0, places=6)
        self.assertAlmostEqual(coupling.simulated(found, "b", "outp") * 1e15, 5.0, places=6)

    def test_disagreement_fails_in_both_orders(self):
        for summed, second in ((1.0e-15, 1.002e-15), (1.002e-15, 1.0e-15), (2e-15, 1e-15), (1e-15, 2e-15)):
            with self.assertRaises(coupling.CheckFailed):
                coupling.agree(summed, second)
        self.assertLess(coupling.agree(1.0e-15, 1.0005e-15), coupling.SECOND_LIMIT)

    def test_missing_ngspice_fails(self):
        code, out = run(netlist(*self.LINES), extra=("--second", "outp", "a"), env={"PATH": "/nonexistent"})
        self.assertEqual(code, 1)
        self.assertIn("ngspice did not run", out)

    def test_unknown_net_fails(self):
        code, out = run(netlist(*self.LINES), extra=("--second", "outp", "nonet"))
        self.assertEqual(code, 1)
        self.assertIn("net nonet has no capacitor", out)


if __name__ == "__main__":
    unittest.main()
