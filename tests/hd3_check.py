#!/usr/bin/env python3
# ============================================================================
# hd3_check.py -- HD3 of the gm_hd3 window recomputed by numpy
# ============================================================================

import math
import re
import sys

import numpy as np

USAGE = "usage: hd3_check.py WRDATA_FILE PRINTED_HD3_DBC (the hd3_dbc value that the bench printed, in dBc)"

FIN          = 1e6     # Hz, bench input frequency
LIMIT_DB     = 1.0     # numpy against printed
PERIOD_SLACK = 1e-4    # periods, window length
STEP_SLACK   = 1e-3    # relative, every time step

# Rounding leaves a residue near 1e-16 of any offset in every bin, so a
# fundamental below 1e-9 of the waveform's peak counts as none.
FUNDAMENTAL_FLOOR = 1e-9

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

PASS_PREFIX = "hd3 second calculation: pass"
FAIL_PREFIX = "hd3 second calculation failed:"


class CheckFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def parse_number(word, where, name):
    if not NUMBER.fullmatch(word):
        raise CheckFailed(f"{where}: garbled number {word!r} ({name})")
    value = float(word)
    if not math.isfinite(value):
        raise CheckFailed(f"{where}: {name} is not finite ({word})")
    return value


def read_window(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise CheckFailed(f"{path}: file not found")
    except IsADirectoryError:
        raise CheckFailed(f"{path}: is a folder, not a wrdata file")
    except OSError as error:
        raise CheckFailed(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise CheckFailed(f"{path}: not a text file")

    times, values = [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 2:
            raise CheckFailed(f"{where}: {len(words)} columns, a wrdata line of one vector has 2 (time, current)")
        times.append(parse_number(words[0], where, "time"))
        values.append(parse_number(words[1], where, "current"))

    if not times:
        raise CheckFailed(f"{path}: no samples")
    return np.array(times), np.array(values)


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def whole_periods(path, times):
    count = len(times)
    if count < 2:
        raise CheckFailed(f"{path}: {count} sample, a window needs at least 2")

    step = (times[-1] - times[0]) / (count - 1)
    if not step > 0:
        raise CheckFailed(f"{path}: time does not increase ({times[0]:.10g} s to {times[-1]:.10g} s)")
    worst = float(np.max(np.abs(np.diff(times) - step)))
    if worst > STEP_SLACK * step:
        raise CheckFailed(f"{path}: time grid is not uniform (a step differs from {step:.6g} s by {worst:.3g} s)")

    # The window holds count samples of one step each, so a copy of the
    # first sample at the far end adds one step and is caught here.
    periods = count * step * FIN
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_SLACK:
        raise CheckFailed(f"{path}: window spans {periods:.6f} periods of {FIN / 1e6:g} MHz, not a whole number")
    if 3 * whole >= count / 2:
        raise CheckFailed(f"{path}: {count} samples over {whole} periods cannot resolve the third harmonic")
    return whole


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def harmonics(path, times, values):
    periods = whole_periods(path, times)
    spectrum = np.fft.rfft(values)
    first = 2 * abs(spectrum[periods]) / len(values)
    third = 2 * abs(spectrum[3 * periods]) / len(values)

    peak = float(np.max(np.abs(values)))
    if not first > FUNDAMENTAL_FLOOR * peak:
        raise CheckFailed(f"{path}: fundamental is zero ({first:.3g} A against a peak of {peak:.3g} A)")
    return first, third


def hd3_dbc(first, third):
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / first)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def run(path, printed_word):
    printed = parse_number(printed_word.strip(), "printed hd3_dbc", "hd3_dbc")
    times, values = read_window(path)
    first, third = harmonics(path, times, values)
    second = hd3_dbc(first, third)

    difference = abs(second - printed)
    shown = (f"printed {printed:.3f} dBc, numpy {second:.3f} dBc, difference {difference:.3f} dB, "
             f"i1 {first * 1e6:.3f} uA")
    if not difference <= LIMIT_DB:
        raise CheckFailed(f"{path}: hd3_dbc differs by more than {LIMIT_DB:g} dB ({shown})")
    return f"{PASS_PREFIX} ({shown})"


def main(argv):
    if len(argv) != 2:
        print(USAGE)
        print(f"{FAIL_PREFIX} expected 2 arguments, found {len(argv)}")
        return 1

    try:
        status, line = 0, run(argv[0], argv[1])
    except CheckFailed as failure:
        status, line = 1, f"{FAIL_PREFIX} {failure}"
    # Report any crash as a failure, never as a traceback or a pass.
    except Exception as error:
        status, line = 1, f"{FAIL_PREFIX} internal error ({type(error).__name__}: {error})"

    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
