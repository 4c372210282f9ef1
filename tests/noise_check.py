#!/usr/bin/env python3
# ============================================================================
# noise_check.py -- input-referred noise against output noise over Gm
# ============================================================================

import math
import re
import sys
from pathlib import Path

DEFAULT_RUNS = "build/signoff/int1.sim.gm_noise/spec/gm_noise"
RUN_LOG      = "run.log"

TOLERANCE = 0.02     # relative, printed against recomputed density

# Printed figures
INPUT_NOISE  = "vn_1mhz_nv"      # nV/rtHz
GM1          = "gm1_ac_us"       # uS, half of |i_d/v_d|
OUTPUT_NOISE = "iout_1mhz_pa"    # pA/rtHz of i_d
FIGURES      = (INPUT_NOISE, GM1, OUTPUT_NOISE)

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER  = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
ERROR   = re.compile(r"^\s*error\b", re.IGNORECASE)

PASS_LINE   = "noise check: pass"
FAIL_PREFIX = "noise check failed:"


class CheckFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# Run log reading
# ----------------------------------------------------------------------------

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CheckFailed(f"{path}: file not found")
    except IsADirectoryError:
        raise CheckFailed(f"{path}: is a folder, not a run log")
    except OSError as error:
        raise CheckFailed(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise CheckFailed(f"{path}: not a text file")


def read_figures(path):
    lines = read_lines(path)

    errors = [line.strip() for line in lines if ERROR.match(line)]
    if errors:
        raise CheckFailed(f"{path}: ngspice reported an error ({errors[0]})")

    printed = {name: [] for name in FIGURES}
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1) in printed:
            printed[match.group(1)].append(match.group(2))

    figures = {}
    for name in FIGURES:
        values = printed[name]
        if not values:
            raise CheckFailed(f"{path}: {name} was not printed")
        if len(values) > 1:
            raise CheckFailed(f"{path}: {name} was printed {len(values)} times")
        figures[name] = positive(values[0], path, name)
    return figures


def positive(text, path, name):
    if not NUMBER.fullmatch(text):
        raise CheckFailed(f"{path}: {name} is not a number ({text!r})")
    value = float(text)
    if not math.isfinite(value):
        raise CheckFailed(f"{path}: {name} is not finite ({text})")
    if value <= 0.0:
        raise CheckFailed(f"{path}: {name} is not positive ({text})")
    return value


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def recomputed_density(figures):
    # i_d per volt across inp and inn is twice Gm1, and pA over uS is 1e3 nV.
    transfer_us = 2.0 * figures[GM1]
    return 1e3 * figures[OUTPUT_NOISE] / transfer_us


def compare(path, figures):
    expected = recomputed_density(figures)
    ratio = figures[INPUT_NOISE] / expected
    row = f"{str(path):<60} {figures[INPUT_NOISE]:>12.5g} {expected:>12.5g} {ratio:>10.5f}"
    failure = None
    if not abs(ratio - 1.0) <= TOLERANCE:
        failure = (f"{FAIL_PREFIX} {path}: {INPUT_NOISE} = {figures[INPUT_NOISE]:.6g} against "
                   f"{OUTPUT_NOISE}/(2 {GM1}) = {expected:.6g}, ratio {ratio:.4f}")
    return row, failure


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def default_logs():
    logs = sorted(Path(DEFAULT_RUNS).glob(f"*/{RUN_LOG}"))
    if not logs:
        raise CheckFailed(f"no {RUN_LOG} under {DEFAULT_RUNS}")
    return logs


def run(paths):
    table = [f"{'run log':<60} {'printed':>12} {'recomputed':>12} {'ratio':>10}"]
    failures = []
    for path in paths:
        row, failure = compare(path, read_figures(path))
        table.append(row)
        if failure:
            failures.append(failure)
    return (1 if failures else 0), table + (failures or [PASS_LINE])


def main(argv):
    try:
        status, lines = run(argv if argv else default_logs())
    except CheckFailed as failure:
        status, lines = 1, [f"{FAIL_PREFIX} {failure}"]
    # Report any crash as a failure, never as a traceback or a pass.
    except Exception as error:
        status, lines = 1, [f"{FAIL_PREFIX} internal error ({type(error).__name__}: {error})"]

    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
