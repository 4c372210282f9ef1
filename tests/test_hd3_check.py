#!/usr/bin/env python3
# ============================================================================
# test_hd3_check.py -- cases for the HD3 second calculation
# ============================================================================

import contextlib
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import hd3_check as check  # noqa: E402

ROOT   = HERE.parent
SCRIPT = HERE / "hd3_check.py"

PASS_PREFIX = "hd3 second calculation: pass"
FAIL_PREFIX = "hd3 second calculation failed:"

# Synthetic window, as the bench writes it
STEPS   = 1000        # per period
SETTLE  = 2           # periods before the window
PERIODS = 8
FIRST   = 39e-6       # A, fundamental
HD3     = -70.0       # dBc
OFFSET  = -4.0e-6     # A
SECOND  = 3.0e-9      # A, second harmonic
FIFTH   = 2.0e-9      # A, fifth harmonic


def synthetic(periods=PERIODS, extra=0, hd3=HD3, first=FIRST, offset=OFFSET):
    count = round(periods * STEPS) + extra
    times = (SETTLE * STEPS + np.arange(count)) / (check.FIN * STEPS)
    phase = 2 * np.pi * check.FIN * times
    third = first * 10 ** (hd3 / 20)
    values = (offset
              + first  * np.sin(phase + 0.3)
              + SECOND * np.sin(2 * phase - 0.7)
              + third  * np.sin(3 * phase + 1.1)
              + FIFTH  * np.sin(5 * phase + 0.4))
    return times, values


def wrdata_lines(times, values):
    return [f"{time: .10e} {value: .10e} " for time, value in zip(times, values)]


def run_check(path, printed):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = check.main([str(path), str(printed)])
    return status, output.getvalue().splitlines()


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


class WindowCase(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="hd3_check_")
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, name, lines):
        path = self.folder / name
        path.write_text("".join(line + "\n" for line in lines), encoding="ascii")
        return path

    def window(self, name="window.txt", **shape):
        return self.write(name, wrdata_lines(*synthetic(**shape)))

    def assert_passes(self, path, printed):
        status, lines = run_check(path, printed)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith(PASS_PREFIX), lines[0])
        self.assertEqual(status, 0)

    def assert_fails(self, path, printed, *words):
        status, lines = run_check(path, printed)
        self.assertEqual(len(lines), 1, lines)
        self.assertTrue(lines[0].startswith(FAIL_PREFIX), lines[0])
        self.assertNotIn("internal error", lines[0])
        for word in words:
            self.assertIn(word, lines[0])
        self.assertEqual(status, 1)


# ----------------------------------------------------------------------------
# Known waveform
# ----------------------------------------------------------------------------

class KnownWaveform(WindowCase):

    def test_numpy_figures_are_the_synthetic_ones(self):
        times, values = check.read_window(self.window())
        first, third = check.harmonics("window", times, values)
        self.assertAlmostEqual(check.hd3_dbc(first, third), HD3, delta=1e-6)
        self.assertAlmostEqual(first / FIRST, 1.0, delta=1e-9)

    def test_known_hd3_passes(self):
        self.assert_passes(self.window(), "-70.0")

    def test_bench_form_of_the_number_passes(self):
        self.assert_passes(self.window(), "-7.0000000000e+01")

    def test_other_level_passes(self):
        self.assert_passes(self.window(hd3=-55.0), "-55.0")

    def test_pass_line_gives_both_figures(self):
        _, lines = run_check(self.window(), "-70.4")
        self.assertIn("printed -70.400 dBc, numpy -70.000 dBc, difference 0.400 dB, i1 39.000 uA", lines[0])


# ----------------------------------------------------------------------------
# Printed value
# ----------------------------------------------------------------------------

class PrintedValue(WindowCase):

    def test_0p9_db_off_passes(self):
        path = self.window()
        for printed in ("-70.9", "-69.1"):
            with self.subTest(printed=printed):
                self.assert_passes(path, printed)

    def test_1p1_db_off_fails(self):
        path = self.window()
        for printed, difference in (("-71.1", "1.100"), ("-68.9", "1.100")):
            with self.subTest(printed=printed):
                self.assert_fails(path, printed, "differs by more than 1 dB", f"difference {difference} dB")

    def test_twice_the_amplitude_fails(self):
        printed = HD3 + 20 * math.log10(2)
        self.assert_fails(self.window(), f"{printed:.6f}", "differs by more than 1 dB", "difference 6.021 dB")

    def test_half_the_amplitude_fails(self):
        printed = HD3 - 20 * math.log10(2)
        self.assert_fails(self.window(), f"{printed:.6f}", "difference 6.021 dB")

    def test_garbled_printed_value_fails(self):
        path = self.window()
        for printed in ("-70.0dB", "--70", "", "nan", "-inf", "hd3_dbc"):
            with self.subTest(printed=printed):
                self.assert_fails(path, printed, "printed hd3_dbc")


# ----------------------------------------------------------------------------
# Unreadable files
# ----------------------------------------------------------------------------

class Files(WindowCase):

    def test_missing_file_fails(self):
        path = self.folder / "absent.txt"
        self.assert_fails(path, "-70.0", "absent.txt", "file not found")

    def test_empty_file_fails(self):
        self.assert_fails(self.write("empty.txt", []), "-70.0", "empty.txt", "no samples")

    def test_blank_file_fails(self):
        self.assert_fails(self.write("blank.txt", ["", "   "]), "-70.0", "no samples")

    def test_garbled_line_fails(self):
        lines = wrdata_lines(*synthetic())
        lines[4321] = lines[4321].replace("e-0", "e-0-", 1)
        self.assert_fails(self.write("garbled.txt", lines), "-70.0", "garbled.txt:4322", "garbled number")

    def test_not_finite_value_fails(self):
        lines = wrdata_lines(*synthetic())
        lines[100] = f"{lines[100].split()[0]} nan"
        self.assert_fails(self.write("nan.txt", lines), "-70.0", "nan.txt:101", "garbled number 'nan'")

    def test_third_column_fails(self):
        lines = wrdata_lines(*synthetic())
        lines[0] += " 1.0e-06"
        self.assert_fails(self.write("columns.txt", lines), "-70.0", "columns.txt:1", "3 columns")

    def test_name_header_fails(self):
        lines = [" time  wave"] + wrdata_lines(*synthetic())
        self.assert_fails(self.write("header.txt", lines), "-70.0", "header.txt:1", "garbled number 'time'")

    def test_folder_fails(self):
        self.assert_fails(self.folder, "-70.0", "is a folder")

    def test_binary_file_fails(self):
        path = self.folder / "binary.raw"
        path.write_bytes(bytes(range(256)))
        self.assert_fails(path, "-70.0", "binary.raw")


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

class Window(WindowCase):

    def test_duplicate_end_point_fails(self):
        self.assert_fails(self.window(extra=1), "-70.0", "8.001000 periods", "not a whole number")

    def test_half_period_more_fails(self):
        self.assert_fails(self.window(periods=8.5), "-70.0", "8.500000 periods", "not a whole number")

    def test_other_whole_count_passes(self):
        self.assert_passes(self.window(periods=5), "-70.0")

    def test_uneven_grid_fails(self):
        times, values = synthetic()
        times[4000] += 0.01 / (check.FIN * STEPS)
        self.assert_fails(self.write("uneven.txt", wrdata_lines(times, values)), "-70.0", "not uniform")

    def test_falling_time_fails(self):
        times, values = synthetic()
        self.assert_fails(self.write("reversed.txt", wrdata_lines(times[::-1], values)), "-70.0", "does not increase")

    def test_single_sample_fails(self):
        lines = wrdata_lines(*synthetic())[:1]
        self.assert_fails(self.write("single.txt", lines), "-70.0", "1 sample")

    def test_sparse_grid_fails(self):
        times, values = synthetic()
        thinned = self.write("sparse.txt", wrdata_lines(times[::200], values[::200]))
        self.assert_fails(thinned, "-70.0", "cannot resolve the third harmonic")

    def test_zero_fundamental_fails(self):
        self.assert_fails(self.window(first=0.0), "-70.0", "fundamental is zero")

    def test_offset_alone_fails(self):
        times, _ = synthetic()
        values = np.full(len(times), OFFSET)
        self.assert_fails(self.write("offset.txt", wrdata_lines(times, values)), "-70.0", "fundamental is zero")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class CommandLine(WindowCase):

    def test_script_passes_with_one_line(self):
        result = run_script(self.window(), "-70.0")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(len(result.stdout.splitlines()), 1)
        self.assertTrue(result.stdout.startswith(PASS_PREFIX), result.stdout)
        self.assertEqual(result.stderr, "")

    def test_script_fails_without_traceback(self):
        result = run_script(self.folder / "absent.txt", "-70.0")
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("Traceback", result.stdout + result.stderr)
        self.assertTrue(result.stdout.splitlines()[-1].startswith(FAIL_PREFIX), result.stdout)

    def test_wrong_argument_count_fails(self):
        path = self.window()
        for arguments in ((), (path,), (path, "-70.0", "extra")):
            with self.subTest(count=len(arguments)):
                result = run_script(*arguments)
                lines = result.stdout.splitlines()
                self.assertEqual(result.returncode, 1)
                self.assertTrue(lines[0].startswith("usage: hd3_check.py WRDATA_FILE PRINTED_HD3_DBC"), lines)
                self.assertTrue(lines[-1].startswith(FAIL_PREFIX), lines)


if __name__ == "__main__":
    unittest.main()
