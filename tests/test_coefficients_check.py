#!/usr/bin/env python3
# ============================================================================
# test_coefficients_check.py -- cases for the loop coefficient check
# ============================================================================

import contextlib
import io
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np
import sympy
from scipy import signal

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import coefficients_check as check  # noqa: E402

ROOT   = HERE.parent
SCRIPT = HERE / "coefficients_check.py"
SPEC   = ROOT / "specs" / "reference.toml"
CASES  = HERE / "cases" / "coefficients"

PASS_LINE   = "coefficient check: pass"
FAIL_PREFIX = "coefficient check failed:"

# Closed forms for one cycle of delay
LF1_CLOSED = ([0.0, 0.0, 0.5, 0.5], [1.0, -2.0, 1.0])    # z^-2 (1 + z^-1) / (2 (1 - z^-1)^2)
LF2_CLOSED = ([0.0, 0.0, 1.0], [1.0, -1.0])              # z^-2 / (1 - z^-1)
REFERENCE = {
    "alpha": 1.0,
    "beta":  2.5,
    "a2":    0.875,
    "a3":    2.0,
    "d2":    1.0 / 0.35 - 1.0,
    "htc1":  [0.2, 0.0, -0.2],
    "htc3":  [2.0, -2.0],
}


def run_check(spec, coeffs):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = check.main([str(spec), str(coeffs)])
    return status, output.getvalue().splitlines()


def run_script(spec, coeffs):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), str(coeffs)],
                          cwd=ROOT, capture_output=True, text=True)


def closed_form(numerator, denominator):
    impulse = np.zeros(check.SAMPLES + 1)
    impulse[0] = 1.0
    return signal.lfilter(numerator, denominator, impulse)


# ----------------------------------------------------------------------------
# Tool files
# ----------------------------------------------------------------------------

class ToolFiles(unittest.TestCase):

    def assert_passes(self, name, spec=SPEC):
        status, lines = run_check(spec, CASES / name)
        self.assertEqual(lines[-1], PASS_LINE, "\n".join(lines))
        self.assertEqual(status, 0)

    def assert_fails(self, name, *words):
        path = CASES / name
        status, lines = run_check(SPEC, path)
        self.assertEqual(status, 1)
        self.assertTrue(lines[-1].startswith(FAIL_PREFIX), lines[-1])
        for word in words:
            self.assertIn(word, lines[-1])
        return lines

    def test_correct_file_passes(self):
        self.assert_passes("correct.toml")

    def test_a3_high_by_1p1e_9_fails(self):
        lines = self.assert_fails("a3_plus_1.1e-9.toml", "a3 differs by 1.1e-09", "tool 2.0000000011")
        self.assertEqual(sum(line.startswith(FAIL_PREFIX) for line in lines), 1)

    def test_a3_high_by_0p9e_9_passes(self):
        self.assert_passes("a3_plus_0.9e-9.toml")

    def test_htc1_low_by_1p1e_9_fails(self):
        lines = self.assert_fails("htc1_minus_1.1e-9.toml", "htc1[2] differs by 1.1e-09", "tool -0.2000000011")
        self.assertEqual(sum(line.startswith(FAIL_PREFIX) for line in lines), 1)

    def test_htc1_low_by_0p9e_9_passes(self):
        self.assert_passes("htc1_minus_0.9e-9.toml")

    def test_fault_file_fails_without_traceback(self):
        result = run_script(SPEC, CASES / "no_loop_delay_fault.toml")
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("Traceback", result.stderr + result.stdout)
        self.assertNotIn("internal error", result.stdout)
        self.assertTrue(lines[-1].startswith(FAIL_PREFIX), lines[-1])
        self.assertIn("coefficient check failed: a3 differs by 2 (tool 0.0, scipy ", result.stdout)
        self.assertIn("coefficient check failed: beta differs by 1 (tool 1.5,", result.stdout)

    def test_fault_values_are_the_no_delay_loop(self):
        self.assert_passes("no_loop_delay_fault.toml", spec=CASES / "spec_no_delay.toml")

    def test_missing_file_fails(self):
        self.assertFalse((CASES / "absent.toml").exists())
        self.assert_fails("absent.toml", "absent.toml", "file not found")

    def test_garbled_file_fails(self):
        self.assert_fails("garbled.toml", "garbled.toml", "not valid TOML")

    def test_missing_key_fails(self):
        self.assert_fails("missing_d2.toml", "missing_d2.toml", "missing key solved.d2")

    def test_htc1_of_two_entries_fails(self):
        self.assert_fails("htc1_two_entries.toml", "htc1_two_entries.toml", "htc.htc1 has 2 entries, not 3")

    def test_nan_fails(self):
        self.assert_fails("nan.toml", "nan.toml", "solved.a2 is not finite")

    def test_script_passes_correct_file(self):
        result = run_script(SPEC, CASES / "correct.toml")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], PASS_LINE)
        self.assertEqual(result.stderr, "")


# ----------------------------------------------------------------------------
# Branch responses
# ----------------------------------------------------------------------------

class Branches(unittest.TestCase):

    unit_at_one = [0.0, 1.0] + [0.0] * (check.SAMPLES - 1)

    def test_direct_branch_scipy(self):
        self.assertEqual(list(check.scipy_branch("lf3", 1)), self.unit_at_one)

    def test_direct_branch_sympy(self):
        self.assertEqual([float(value) for value in check.sympy_samples("lf3", 1)], self.unit_at_one)

    def test_default_heaviside_splits_direct_branch(self):
        half = sympy.Rational(1, 2)
        split = check.sympy_samples("lf3", 1, right_continuous=False)
        self.assertEqual(split, [0, half, half] + [0] * (check.SAMPLES - 2))
        with self.assertRaisesRegex(check.CheckFailed, r"LF3 is \[0, 0.5, 0.5, 0, 0, \.\.\.\]"):
            check.check_direct_branch("sympy", split, 1)

    def test_integrator_branches_match_closed_forms(self):
        for branch, closed in (("lf1", LF1_CLOSED), ("lf2", LF2_CLOSED)):
            expected = closed_form(*closed)
            with self.subTest(branch=branch):
                np.testing.assert_allclose(check.scipy_branch(branch, 1), expected, rtol=0, atol=1e-12)
                self.assertEqual([float(value) for value in check.sympy_samples(branch, 1)], list(expected))

    def test_target_from_ntf(self):
        expected = [0.0] + [float(n + 1) for n in range(1, check.SAMPLES + 1)]
        ntf = [1.0, -2.0, 1.0]
        np.testing.assert_allclose(check.scipy_target(ntf), expected, rtol=0, atol=1e-12)
        self.assertEqual([float(value) for value in check.sympy_target(ntf)], expected)

    def test_both_paths_solve_the_reference(self):
        spec = check.read_spec(SPEC)
        for label, solved in (("scipy", check.scipy_path(spec)), ("sympy", check.sympy_path(spec))):
            for key, value in REFERENCE.items():
                with self.subTest(path=label, key=key):
                    np.testing.assert_allclose(solved[key], value, rtol=0, atol=1e-12)


# ----------------------------------------------------------------------------
# Worst difference
# ----------------------------------------------------------------------------

class WorstDifference(unittest.TestCase):

    def test_unequal_differences_either_order(self):
        small, large = 1.0 + 0.5e-9, 1.0 + 2.0e-9
        self.assertAlmostEqual(check.worst_difference(1.0, small, large), 2.0e-9, delta=1e-15)
        self.assertAlmostEqual(check.worst_difference(1.0, large, small), 2.0e-9, delta=1e-15)

    def test_paths_disagreeing_with_tool_agreeing(self):
        self.assertAlmostEqual(check.worst_difference(1.0, 1.0 - 0.8e-9, 1.0 + 0.8e-9), 1.6e-9, delta=1e-15)

    def test_failure_line_reports_the_larger_either_order(self):
        tool = dict(REFERENCE)
        low, high = dict(REFERENCE), dict(REFERENCE)
        low["a3"], high["a3"] = 2.0 + 1.2e-9, 2.0 + 3.0e-9
        for by_scipy, by_sympy in ((low, high), (high, low)):
            with self.subTest(scipy=by_scipy["a3"]):
                _, failures = check.compare(tool, by_scipy, by_sympy)
                self.assertEqual(len(failures), 1)
                self.assertIn("a3 differs by 3e-09", failures[0])


if __name__ == "__main__":
    unittest.main()
