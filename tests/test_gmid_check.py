#!/usr/bin/env python3
# ============================================================================
# test_gmid_check.py -- cases for the gm/ID second calculations
# ============================================================================

import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import gmid_check as check  # noqa: E402

ROOT    = HERE.parent
SCRIPT  = HERE / "gmid_check.py"
TABLES  = ROOT / "tables" / "sky130A"
BATCHES = ("tt_1v80_27c", "tt_1v80_m40c")

PASS_LINE   = "gmid second calculation: pass"
FAIL_PREFIX = "gmid second calculation failed:"

LIMITS = {
    "weak":    (check.WEAK_LIMIT,    0.05),
    "op":      (check.OP_LIMIT,      0.01),
    "gamma":   (check.GAMMA_LIMIT,   0.05),
    "flicker": (check.FLICKER_LIMIT, 0.20),
}

# Fake ngspice programs
FAKE_FAILS   = "#!/bin/sh\necho 'Error: no such model' >&2\nexit 1\n"
FAKE_CRASHES = "#!/bin/sh\nkill -SEGV $$\n"
FAKE_SILENT  = "#!/bin/sh\necho 'Circuit: fake'\nexit 0\n"


def run_check(folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = check.main([str(folder)])
    return status, output.getvalue().splitlines()


def failure_lines(lines):
    return [line for line in lines if line.startswith(FAIL_PREFIX)]


def block_range(lines, block_line):
    starts = [k for k, line in enumerate(lines) if line.strip() == block_line]
    if len(starts) != 1:
        raise AssertionError(f"block {block_line!r} found {len(starts)} times")
    end = starts[0] + 2
    while end < len(lines) and lines[end].strip():
        end += 1
    return starts[0], end


def row_index(lines, block_line, gm_id=None):
    start, end = block_range(lines, block_line)
    if gm_id is None:
        return start + 2
    for k in range(start + 2, end):
        if float(lines[k].split()[0]) == gm_id:
            return k
    raise AssertionError(f"no row gm_id = {gm_id} in {block_line!r}")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

class Comparison(unittest.TestCase):

    def test_limits_are_the_planned_ones(self):
        for name, (limit, planned) in LIMITS.items():
            with self.subTest(check=name):
                self.assertEqual(limit, planned)

    def assert_outcome(self, limit, ratio, fails):
        for base in (2.743121e1, 7.7e-9):
            other = base * (1 + limit * ratio)
            for first, second in ((base, other), (other, base)):
                with self.subTest(limit=limit, first=first, second=second):
                    line, failure = check.compare("case", first, second, limit)
                    self.assertIn(f"{first:.6e}", line)
                    self.assertIn(f"{second:.6e}", line)
                    self.assertIn(f"{limit:.0%}", line)
                    if fails:
                        self.assertIsNotNone(failure)
                        self.assertIn(f"limit {limit:.0%}", failure)
                    else:
                        self.assertIsNone(failure)

    def test_just_past_each_limit_fails_either_order(self):
        for limit, _ in LIMITS.values():
            self.assert_outcome(limit, 1.001, fails=True)

    def test_just_inside_each_limit_passes_either_order(self):
        for limit, _ in LIMITS.values():
            self.assert_outcome(limit, 0.999, fails=False)

    def test_difference_is_relative_to_the_smaller(self):
        line, failure = check.compare("case", 1.0, 1.0505, 0.05)
        self.assertIn("5.0500 %", line)
        self.assertIsNotNone(failure)

    def test_zero_and_nan_fail(self):
        for first, second in ((0.0, 0.0), (0.0, 1.0), (float("nan"), 1.0), (1.0, float("inf"))):
            with self.subTest(first=first, second=second):
                _, failure = check.compare("case", first, second, 0.2)
                self.assertIsNotNone(failure)


# ----------------------------------------------------------------------------
# Tables with one number changed
# ----------------------------------------------------------------------------

class TableCopy(unittest.TestCase):

    def setUp(self):
        self.copy_tables()

    def copy_tables(self):
        scratch = tempfile.TemporaryDirectory(prefix="test_gmid_check_")
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name) / "sky130A"
        self.folder.mkdir()
        for batch in BATCHES:
            shutil.copy(TABLES / f"{batch}.txt", self.folder)

    def lines(self, batch):
        return (self.folder / f"{batch}.txt").read_text().splitlines()

    def write(self, batch, lines):
        (self.folder / f"{batch}.txt").write_text("\n".join(lines) + "\n")

    def double(self, batch, block_line, column, gm_id=None):
        lines = self.lines(batch)
        start, _ = block_range(lines, block_line)
        index = lines[start + 1].split().index(column)
        k = row_index(lines, block_line, gm_id)
        fields = lines[k].split()
        fields[index] = f"{2 * float(fields[index]):.7e}"
        lines[k] = " ".join(fields)
        self.write(batch, lines)

    def assert_fails(self, *words):
        status, lines = run_check(self.folder)
        self.assertEqual(status, 1, "\n".join(lines))
        self.assertTrue(lines[-1].startswith(FAIL_PREFIX), lines[-1])
        self.assertNotIn("internal error", lines[-1])
        for word in words:
            self.assertIn(word, lines[-1])
        return lines

    def assert_one_miss(self, *words):
        lines = self.assert_fails(*words)
        self.assertEqual(len(failure_lines(lines)), 1, "\n".join(lines))


class DoubledValues(TableCopy):

    def test_weak_inversion_peak_doubled_fails(self):
        for batch in BATCHES:
            for device, w, l, vds, vsb in check.WEAK_BLOCKS:
                with self.subTest(batch=batch, device=device):
                    self.copy_tables()
                    self.double(batch, f"dc {device} w={w} l={l} vds={vds} vsb={vsb:g}", "gm_id")
                    self.assert_one_miss(f"weak {batch} {device} w={w} l={l}", "first gm_id differs by")

    def test_slope_factor_doubled_fails(self):
        # The second row's VGS step is doubled, which doubles n of the cold table.
        for device, w, l, vds, vsb in check.WEAK_BLOCKS:
            with self.subTest(device=device):
                self.copy_tables()
                block_line = f"dc {device} w={w} l={l} vds={vds} vsb={vsb:g}"
                lines = self.lines("tt_1v80_m40c")
                k = row_index(lines, block_line)
                first, second = lines[k].split(), lines[k + 1].split()
                second[1] = f"{float(first[1]) + 2 * (float(second[1]) - float(first[1])):.7e}"
                lines[k + 1] = " ".join(second)
                self.write("tt_1v80_m40c", lines)
                lines = self.assert_fails()
                missed = failure_lines(lines)
                self.assertTrue(any(f"n tt_1v80_m40c {device} w={w} l={l}" in line and "n/tt_1v80_27c differs by" in line
                                    for line in missed), "\n".join(lines))

    def test_operating_point_doubled_fails(self):
        # gm is gm_id * id_w * W, so id_w is doubled to keep the row at gm_id = 8,
        # and both gm and id then miss
        columns = {"id_w": ("gm", "id"), "gds_w": ("gds",), "gmb_w": ("gmb",), "vth": ("vth",),
                   "vdsat": ("vdsat",), "cgg_w": ("cgg",)}
        for device, w, l, vds, vsb, gm_id in check.OP_POINTS:
            for column, quantities in columns.items():
                with self.subTest(device=device, column=column):
                    self.copy_tables()
                    self.double(check.OP_BATCH, f"dc {device} w={w} l={l} vds={vds} vsb={vsb}", column, gm_id)
                    lines = self.assert_fails(f"op {check.OP_BATCH} {device} w={w} l={l}")
                    missed = failure_lines(lines)
                    self.assertEqual(len(missed), len(quantities), "\n".join(lines))
                    for line, quantity in zip(missed, quantities):
                        self.assertIn(f"gm_id=8 {quantity} differs by", line)

    def test_operating_point_row_gm_id_doubled_fails(self):
        self.double(check.OP_BATCH, "dc nfet_01v8 w=5 l=1 vds=0.5 vsb=0.4", "gm_id", 8.0)
        self.assert_fails("tt_1v80_27c.txt:", "block dc nfet_01v8 w=5 l=1 vds=0.5 vsb=0.4 has no row at gm_id = 8")

    def test_gamma_doubled_fails(self):
        self.double(check.NOISE_BATCH, "noise nfet_01v8 w=5 l=2 vds=0.5 vsb=0", "gamma", 12.0)
        self.assert_one_miss("noise tt_1v80_27c nfet_01v8 w=5 l=2", "gm_id=12 gamma differs by")

    def test_flicker_doubled_fails(self):
        self.double(check.NOISE_BATCH, "noise nfet_01v8 w=5 l=2 vds=0.5 vsb=0", "vnf_um", 12.0)
        self.assert_one_miss("flicker tt_1v80_27c nfet_01v8 w=5 l=2", "gm_id=12 48um2 differs by")


# ----------------------------------------------------------------------------
# Faulty table input
# ----------------------------------------------------------------------------

class FaultyTables(TableCopy):

    def test_missing_file_fails(self):
        (self.folder / "tt_1v80_m40c.txt").unlink()
        self.assert_fails("tt_1v80_m40c.txt: file not found")

    def test_missing_block_fails(self):
        block_line = "dc pfet_01v8 w=4 l=4 vds=0.5 vsb=0.3"
        lines = self.lines("tt_1v80_27c")
        start, end = block_range(lines, block_line)
        self.write("tt_1v80_27c", lines[:start] + lines[end + 1:])
        self.assert_fails("tt_1v80_27c.txt: no block dc pfet_01v8 w=4 l=4 vds=0.5 vsb=0.3")

    def test_garbled_number_fails(self):
        lines = self.lines("tt_1v80_m40c")
        k = row_index(lines, "dc pfet_01v8 w=4 l=8 vds=1.8 vsb=0.3", 12.0)
        fields = lines[k].split()
        fields[3] = fields[3].replace("e", "x", 1)
        lines[k] = " ".join(fields)
        self.write("tt_1v80_m40c", lines)
        self.assert_fails(f"tt_1v80_m40c.txt:{k + 1}: garbled number {fields[3]!r} (gds_w)")

    def test_row_with_missing_column_fails(self):
        lines = self.lines("tt_1v80_27c")
        k = row_index(lines, "dc nfet_01v8 w=5 l=1 vds=0.5 vsb=0.4", 8.0)
        lines[k] = " ".join(lines[k].split()[:-1])
        self.write("tt_1v80_27c", lines)
        self.assert_fails(f"tt_1v80_27c.txt:{k + 1}: row has 7 numbers, the column line names 8")

    def test_column_line_without_gmb_w_fails(self):
        lines = self.lines("tt_1v80_27c")
        start, _ = block_range(lines, "dc nfet_01v8 w=5 l=1 vds=0.5 vsb=0.4")
        lines[start + 1] = lines[start + 1].replace(" gmb_w", "")
        self.write("tt_1v80_27c", lines)
        self.assert_fails(f"tt_1v80_27c.txt:{start + 2}: column line of", "lacks gmb_w")

    def test_missing_key_line_fails(self):
        lines = [line for line in self.lines("tt_1v80_27c") if not line.startswith("sweep ")]
        self.write("tt_1v80_27c", lines)
        self.assert_fails("tt_1v80_27c.txt: missing key line 'sweep'")

    def test_batch_line_against_file_name_fails(self):
        lines = [line.replace("batch tt 1.8 -40", "batch tt 1.8 27") for line in self.lines("tt_1v80_m40c")]
        self.write("tt_1v80_m40c", lines)
        self.assert_fails("tt_1v80_m40c.txt:", "batch tt 1.8 27 does not match the file name")

    def test_unparsed_line_fails(self):
        lines = self.lines("tt_1v80_27c")
        lines.insert(12, "vgs_step 0.002")
        self.write("tt_1v80_27c", lines)
        self.assert_fails("tt_1v80_27c.txt:13: unparsed line")


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

class NgspiceRuns(unittest.TestCase):

    def fake_path(self, program):
        scratch = tempfile.TemporaryDirectory(prefix="test_gmid_check_")
        self.addCleanup(scratch.cleanup)
        if program is not None:
            fake = Path(scratch.name) / "ngspice"
            fake.write_text(program)
            fake.chmod(0o755)
        return scratch.name

    def assert_fails_with(self, program, *words):
        with mock.patch.dict(os.environ, {"PATH": self.fake_path(program)}):
            status, lines = run_check(TABLES)
        self.assertEqual(status, 1, "\n".join(lines))
        self.assertTrue(lines[-1].startswith(FAIL_PREFIX), lines[-1])
        for word in words:
            self.assertIn(word, lines[-1])

    def test_missing_ngspice_fails(self):
        environment = dict(os.environ, PATH=self.fake_path(None))
        result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertNotIn("Traceback", result.stdout + result.stderr)
        self.assertIn("ngspice not found on PATH", result.stdout.splitlines()[-1])
        self.assertTrue(result.stdout.splitlines()[-1].startswith(FAIL_PREFIX))

    def test_failed_run_fails(self):
        self.assert_fails_with(FAKE_FAILS, "ngspice failed with exit 1 (Error: no such model)")

    def test_crashed_run_fails(self):
        self.assert_fails_with(FAKE_CRASHES, "ngspice crashed (signal 11)")

    def test_missing_vector_fails(self):
        self.assert_fails_with(FAKE_SILENT, "vector gm missing from ngspice output")

    def test_missing_model_folder_fails(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": self.fake_path(None)}):
            status, lines = run_check(TABLES)
        self.assertEqual(status, 1, "\n".join(lines))
        self.assertIn("parameters_fet_tt.spice: model file not found", lines[-1])

    def test_unset_pdk_root_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        with mock.patch.dict(os.environ, environment, clear=True):
            status, lines = run_check(TABLES)
        self.assertEqual(status, 1, "\n".join(lines))
        self.assertIn("PDK_ROOT is not set", lines[-1])

    def test_decks_bias_the_pfet_from_the_supply(self):
        table = check.read_table(TABLES / f"{check.OP_BATCH}.txt")
        block = table.block("dc", "pfet_01v8", 4, 4, 0.5, 0.3)
        deck = check.op_deck(table, block, 1.3)
        for line in ("vs s 0 dc 1.8", "vg g 0 dc 0.5", "vd d 0 dc 1.3", "vb b 0 dc 2.1",
                     "xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1", "set num_threads=1", ".temp 27"):
            self.assertIn(line, deck.splitlines())


# ----------------------------------------------------------------------------
# Committed tables
# ----------------------------------------------------------------------------

class CommittedTables(unittest.TestCase):

    def test_whole_check_passes(self):
        result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True)
        lines = result.stdout.splitlines()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(lines[-1], PASS_LINE)
        self.assertEqual(len(lines), 24)
        self.assertEqual(result.stderr, "")


if __name__ == "__main__":
    unittest.main()
