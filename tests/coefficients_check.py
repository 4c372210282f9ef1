#!/usr/bin/env python3
# ============================================================================
# coefficients_check.py -- loop coefficients recomputed by scipy and sympy
# ============================================================================

import functools
import math
import sys
import tomllib

import numpy as np
import sympy
from scipy import signal

DEFAULT_SPEC   = "specs/reference.toml"
DEFAULT_COEFFS = "build/reference/coefficients.toml"

SAMPLES   = 12       # impulse response samples n = 0 .. SAMPLES
TOLERANCE = 1e-9     # absolute, every compared value
RESIDUAL  = 1e-12    # NTF match, worst sample

SOLVED_KEYS = ("alpha", "beta", "a2", "a3", "d2")
HTC_LENGTHS = {"htc1": 3, "htc3": 2}
BRANCHES    = ("lf1", "lf2", "lf3")


class CheckFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# TOML reading
# ----------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CheckFailed(f"{path}: file not found")
    except OSError as error:
        raise CheckFailed(f"{path}: cannot read ({error.strerror})")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckFailed(f"{path}: not valid TOML ({error})")


def lookup(document, path, table, key):
    section = document.get(table)
    if not isinstance(section, dict):
        raise CheckFailed(f"{path}: missing table [{table}] (key {table}.{key})")
    if key not in section:
        raise CheckFailed(f"{path}: missing key {table}.{key}")
    return section[key]


def finite(value, path, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CheckFailed(f"{path}: {name} is not a number ({value!r})")
    if not math.isfinite(value):
        raise CheckFailed(f"{path}: {name} is not finite ({value})")
    return float(value)


def number(document, path, table, key):
    return finite(lookup(document, path, table, key), path, f"{table}.{key}")


def number_list(document, path, table, key, length=None):
    values = lookup(document, path, table, key)
    name = f"{table}.{key}"
    if not isinstance(values, list):
        raise CheckFailed(f"{path}: {name} is not a list")
    if length is not None and len(values) != length:
        raise CheckFailed(f"{path}: {name} has {len(values)} entries, not {length}")
    return [finite(value, path, f"{name}[{index}]") for index, value in enumerate(values)]


# ----------------------------------------------------------------------------
# Spec and tool file
# ----------------------------------------------------------------------------

def read_spec(path):
    document = load_toml(path)

    ntf = number_list(document, path, "loop", "ntf")
    if len(ntf) < 2 or ntf[0] == 0.0:
        raise CheckFailed(f"{path}: loop.ntf must have a nonzero z^0 term and at least two entries")

    delay = lookup(document, path, "loop", "loop_delay_cycles")
    if isinstance(delay, bool) or not isinstance(delay, int) or not 0 <= delay <= SAMPLES // 2:
        raise CheckFailed(f"{path}: loop.loop_delay_cycles must be a whole number 0 .. {SAMPLES // 2} ({delay!r})")

    pulse = lookup(document, path, "loop", "dac_pulse")
    if pulse != "nrz":
        raise CheckFailed(f"{path}: loop.dac_pulse is {pulse!r}, only \"nrz\" is checked")

    spec = {"ntf": ntf, "delay": delay}
    for key in ("a1", "c1", "c2"):
        spec[key] = number(document, path, "coefficients", key)
    return spec


def read_tool(path):
    document = load_toml(path)
    tool = {key: number(document, path, "solved", key) for key in SOLVED_KEYS}
    for key, length in HTC_LENGTHS.items():
        tool[key] = number_list(document, path, "htc", key, length)
    return tool


# ----------------------------------------------------------------------------
# Coefficients from the gains
# ----------------------------------------------------------------------------

def derive(alpha, beta, a3, spec, one):
    a1, c1, c2 = (spec[key] for key in ("a1", "c1", "c2"))

    if a1 * c1 * c2 == 0:
        raise CheckFailed("spec: a1 c1 c2 is zero, so d2 is undefined")
    d2 = alpha / (a1 * c1 * c2) - one

    if c2 * (one + d2) == 0:
        raise CheckFailed("solved: c2 (1 + d2) is zero, so a2 is undefined")
    a2 = beta / (c2 * (one + d2))

    if a2 == 0:
        raise CheckFailed("solved: a2 is zero, so HTC1 is undefined")
    htc1_gain = a1 * c1 / (2 * a2)

    return {
        "alpha": alpha,
        "beta":  beta,
        "a2":    a2,
        "a3":    a3,
        "d2":    d2,
        "htc1":  [htc1_gain, 0 * one, -htc1_gain],
        "htc3":  [a3, -a3],
    }


def unit_at(delay):
    return [1.0 if n == delay else 0.0 for n in range(SAMPLES + 1)]


def check_direct_branch(label, samples, delay):
    if [float(value) for value in samples] != unit_at(delay):
        shown = ", ".join(f"{float(value):g}" for value in samples[:delay + 4])
        raise CheckFailed(f"{label}: direct branch LF3 is [{shown}, ...], not a unit sample at n = {delay}")


# ----------------------------------------------------------------------------
# Path 1, scipy state space
# ----------------------------------------------------------------------------

UNIT_STATE_SPACES = {
    "lf1": ([[0.0, 1.0], [0.0, 0.0]], [[0.0], [1.0]], [[1.0, 0.0]], [[0.0]]),
    "lf2": ([[0.0]], [[1.0]], [[1.0]], [[0.0]]),
    "lf3": (np.zeros((0, 0)), np.zeros((0, 1)), np.zeros((1, 0)), [[1.0]]),
}


def scipy_branch(branch, delay):
    system = tuple(np.asarray(matrix, dtype=float) for matrix in UNIT_STATE_SPACES[branch])
    a, b, c, d, _ = signal.cont2discrete(system, dt=1.0, method="zoh")

    response = np.zeros(SAMPLES + 1)
    response[0] = d[0, 0]
    state = b
    for n in range(1, SAMPLES + 1):
        response[n] = (c @ state)[0, 0]
        state = a @ state

    return np.concatenate([np.zeros(delay), response])[:SAMPLES + 1]


def scipy_target(ntf):
    numerator = -np.asarray(ntf, dtype=float)
    numerator[0] += 1.0
    impulse = np.zeros(SAMPLES + 1)
    impulse[0] = 1.0
    return signal.lfilter(numerator, np.asarray(ntf, dtype=float), impulse)


def scipy_path(spec):
    columns = [scipy_branch(branch, spec["delay"]) for branch in BRANCHES]
    check_direct_branch("scipy", columns[2], spec["delay"])

    matrix = np.column_stack(columns)
    target = scipy_target(spec["ntf"])
    gains, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(BRANCHES):
        raise CheckFailed(f"scipy: branch responses are dependent (rank {rank})")
    residual = float(np.max(np.abs(matrix @ gains - target)))
    if residual > RESIDUAL:
        raise CheckFailed(f"scipy: NTF not matched by the loop (residual {residual:.3g})")

    alpha, beta, a3 = (float(gain) for gain in gains)
    return derive(alpha, beta, a3, spec, 1.0)


# ----------------------------------------------------------------------------
# Path 2, sympy inverse Laplace
# ----------------------------------------------------------------------------

S = sympy.Symbol("s")
T = sympy.Symbol("t", real=True)
W = sympy.Symbol("w")    # z^-1

UNIT_FILTERS = {"lf1": 1 / S**2, "lf2": 1 / S, "lf3": sympy.Integer(1)}


@functools.cache
def sympy_transform(branch, delay):
    dac = (1 - sympy.exp(-S)) / S
    response = sympy.inverse_laplace_transform(UNIT_FILTERS[branch] * dac * sympy.exp(-delay * S), S, T)
    if response.has(sympy.InverseLaplaceTransform):
        raise CheckFailed(f"sympy: no inverse Laplace transform for branch {branch}")
    return response


def sympy_samples(branch, delay, right_continuous=True):
    response = sympy_transform(branch, delay)
    # Sample H(0) = 1, because the direct branch steps exactly at t = n and H(0) = 1/2 splits LF3 into (a3/2)(z^-1 + z^-2).
    if right_continuous:
        response = response.replace(sympy.Heaviside, lambda argument, *_: sympy.Heaviside(argument, 1))

    samples = [response.subs(T, n) for n in range(SAMPLES + 1)]
    for n, value in enumerate(samples):
        if not value.is_Rational:
            raise CheckFailed(f"sympy: branch {branch} sample n = {n} is not a number ({value})")
    return samples


def sympy_target(ntf):
    polynomial = sum(sympy.Rational(value) * W**k for k, value in enumerate(ntf))
    series = sympy.series((1 - polynomial) / polynomial, W, 0, SAMPLES + 1).removeO()
    return [sympy.expand(series).coeff(W, n) for n in range(SAMPLES + 1)]


def sympy_path(spec):
    columns = [sympy_samples(branch, spec["delay"]) for branch in BRANCHES]
    check_direct_branch("sympy", columns[2], spec["delay"])

    matrix = sympy.Matrix(SAMPLES + 1, len(BRANCHES), lambda n, k: columns[k][n])
    target = sympy.Matrix(sympy_target(spec["ntf"]))
    normal = matrix.T * matrix
    if normal.det() == 0:
        raise CheckFailed("sympy: branch responses are dependent")
    gains = normal.LUsolve(matrix.T * target)
    residual = max(abs(float(value)) for value in matrix * gains - target)
    if residual > RESIDUAL:
        raise CheckFailed(f"sympy: NTF not matched by the loop (residual {residual:.3g})")

    exact = {key: sympy.Rational(spec[key]) for key in ("a1", "c1", "c2")}
    solved = derive(gains[0], gains[1], gains[2], exact, sympy.Integer(1))
    return {key: [float(item) for item in value] if isinstance(value, list) else float(value)
            for key, value in solved.items()}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def worst_difference(tool, scipy_value, sympy_value):
    return max(abs(tool - scipy_value), abs(tool - sympy_value), abs(scipy_value - sympy_value))


def rows(tool, by_scipy, by_sympy):
    for key in SOLVED_KEYS + tuple(HTC_LENGTHS):
        if key in HTC_LENGTHS:
            for index in range(HTC_LENGTHS[key]):
                yield f"{key}[{index}]", tool[key][index], by_scipy[key][index], by_sympy[key][index]
        else:
            yield key, tool[key], by_scipy[key], by_sympy[key]


def compare(tool, by_scipy, by_sympy):
    table = [f"{'name':<8} {'tool':>22} {'scipy':>22} {'sympy':>22} {'worst':>10}"]
    failures = []
    for name, tool_value, scipy_value, sympy_value in rows(tool, by_scipy, by_sympy):
        worst = worst_difference(tool_value, scipy_value, sympy_value)
        table.append(f"{name:<8} {tool_value:>22.15g} {scipy_value:>22.15g} {sympy_value:>22.15g} {worst:>10.2e}")
        if not worst <= TOLERANCE:
            failures.append(f"coefficient check failed: {name} differs by {worst:.3g} "
                            f"(tool {tool_value!r}, scipy {scipy_value!r}, sympy {sympy_value!r})")
    return table, failures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(spec_path, coeffs_path):
    spec = read_spec(spec_path)
    tool = read_tool(coeffs_path)
    table, failures = compare(tool, scipy_path(spec), sympy_path(spec))
    lines = table + (failures or ["coefficient check: pass"])
    return (1 if failures else 0), lines


def main(argv):
    if len(argv) > 2:
        print("usage: coefficients_check.py [SPEC [COEFFS]]")
        print("coefficient check failed: too many arguments")
        return 1
    spec_path = argv[0] if len(argv) > 0 else DEFAULT_SPEC
    coeffs_path = argv[1] if len(argv) > 1 else DEFAULT_COEFFS

    try:
        status, lines = run(spec_path, coeffs_path)
    except CheckFailed as failure:
        status, lines = 1, [f"coefficient check failed: {failure}"]
    # Report any crash as a failure, never as a traceback or a pass.
    except Exception as error:
        status, lines = 1, [f"coefficient check failed: internal error ({type(error).__name__}: {error})"]

    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
