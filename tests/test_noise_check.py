#!/usr/bin/env python3
# ============================================================================
# test_noise_check.py -- cases for the noise bench's second calculation
# ============================================================================

import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import noise_check as check  # noqa: E402

ROOT   = HERE.parent
SCRIPT = HERE / "noise_check.py"
CASES  = HERE / "cases" / "noise"

PASS_LINE   = "noise check: pass"
FAIL_PREFIX = "noise check failed:"


def run_check(*names):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = check.main([str(CASES / name) for name in names])
    return status, output.getvalue().splitlines()


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *(str(path) for path in paths)],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

class RunLogs(unittest.TestCase):

    def assert_passes(self, *names):
        status, lines = run_check(*names)
        self.assertEqual(lines[-1], PASS_LINE, "\n".join(lines))
        self.assertEqual(status, 0)

    def assert_fails(self, name, *words):
        status, lines = run_check(name)
        self.assertEqual(status, 1)
        self.assertTrue(lines[-1].startswith(FAIL_PREFIX), lines[-1])
        for word in words:
            self.assertIn(word, lines[-1])
        return lines

    def test_tolerance_is_two_percent(self):
        self.assertEqual(check.TOLERANCE, 0.02)

    def test_correct_log_passes(self):
        self.assert_passes("correct.txt")

    def test_ratio_1p019_passes(self):
        self.assert_passes("ratio_1.019.txt")

    def test_ratio_1p021_fails(self):
        self.assert_fails("ratio_1.021.txt", "ratio 1.0210")

    def test_ratio_0p979_fails(self):
        self.assert_fails("ratio_0.979.txt", "ratio 0.9790")

    # A source that puts the whole v_d on each input halves ngspice's density.
    def test_input_split_whole_fails(self):
        self.assert_fails("split_whole.txt", "ratio 0.5000")

    def test_gm1_as_whole_transfer_fails(self):
        self.assert_fails("gm1_whole.txt", "ratio 2.0000")

    def test_missing_figure_fails(self):
        self.assert_fails("missing_vn.txt", "vn_1mhz_nv was not printed")

    def test_truncated_log_fails(self):
        self.assert_fails("truncated.txt", "iout_1mhz_pa was not printed")

    def test_garbled_figure_fails(self):
        self.assert_fails("garbled_vn.txt", "vn_1mhz_nv is not a number")

    def test_nan_fails(self):
        self.assert_fails("nan_gm1.txt", "gm1_ac_us is not a number ('nan')")

    def test_figure_printed_twice_fails(self):
        self.assert_fails("twice_vn.txt", "vn_1mhz_nv was printed 2 times")

    def test_ngspice_error_fails(self):
        self.assert_fails("error.txt", "ngspice reported an error")

    def test_missing_file_fails(self):
        self.assertFalse((CASES / "absent.txt").exists())
        self.assert_fails("absent.txt", "absent.txt", "file not found")

    def test_one_bad_log_among_good_ones_fails(self):
        status, lines = run_check("correct.txt", "ratio_1.021.txt", "ratio_1.019.txt")
        self.assertEqual(status, 1)
        self.assertEqual(sum(line.startswith(FAIL_PREFIX) for line in lines), 1)
        self.assertIn("ratio_1.021.txt", lines[-1])

    def test_no_run_logs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(check, "DEFAULT_RUNS", folder):
                status, lines = run_check()
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"{FAIL_PREFIX} no run.log under {folder}"])

    def test_crash_fails_without_traceback(self):
        with mock.patch.object(check, "read_figures", side_effect=ZeroDivisionError("boom")):
            status, lines = run_check("correct.txt")
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"{FAIL_PREFIX} internal error (ZeroDivisionError: boom)"])

    def test_script_passes_correct_log(self):
        result = run_script(CASES / "correct.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], PASS_LINE)
        self.assertEqual(result.stderr, "")

    def test_script_fails_whole_split(self):
        result = run_script(CASES / "split_whole.txt")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("Traceback", result.stdout + result.stderr)
        self.assertTrue(result.stdout.splitlines()[-1].startswith(FAIL_PREFIX))


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

class Arithmetic(unittest.TestCase):

    # 4 pA/rtHz over 2 x 100 uS is 20 nV/rtHz.
    def test_known_density(self):
        figures = {check.INPUT_NOISE: 20.0, check.GM1: 100.0, check.OUTPUT_NOISE: 4.0}
        self.assertAlmostEqual(check.recomputed_density(figures), 20.0, delta=1e-12)
        _, failure = check.compare("known", figures)
        self.assertIsNone(failure)

    def test_negative_figure_fails(self):
        with self.assertRaisesRegex(check.CheckFailed, "gm1_ac_us is not positive"):
            check.positive("-1.9533600000e+02", "known", check.GM1)

    def test_overflow_fails(self):
        with self.assertRaisesRegex(check.CheckFailed, "is not finite"):
            check.positive("1e999", "known", check.GM1)


if __name__ == "__main__":
    unittest.main()
