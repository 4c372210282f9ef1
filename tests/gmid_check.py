#!/usr/bin/env python3
# ============================================================================
# gmid_check.py -- second calculations of the gm/ID tables
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

DEFAULT_TABLES   = "tables/sky130A"
KIT              = "sky130A"

BOLTZMANN = 1.380649e-23       # J/K
CHARGE    = 1.602176634e-19    # C
KELVIN    = 273.15

DC_COLUMNS    = ("gm_id", "vgs", "id_w", "gds_w", "gmb_w", "vth", "vdsat", "cgg_w")
NOISE_COLUMNS = ("gm_id", "vgs", "gamma", "vnf_um")
BLOCK_COLUMNS = {"dc": DC_COLUMNS, "noise": NOISE_COLUMNS}
DEVICES       = ("nfet_01v8", "pfet_01v8")
BIAS_KEYS     = ("w", "l", "vds", "vsb")

# Limits, relative
WEAK_LIMIT    = 0.05
OP_LIMIT      = 0.01
GAMMA_LIMIT   = 0.05
FLICKER_LIMIT = 0.20

# Compared points: device, w, l, vds, vsb (and the gm/ID row)
WEAK_BATCHES  = ("tt_1v80_27c", "tt_1v80_m40c")
WEAK_BLOCKS   = (("nfet_01v8", 5, 1, 0.5, 0.0),
                 ("pfet_01v8", 4, 1, 0.5, 0.0))
OP_BATCH      = "tt_1v80_27c"
OP_POINTS     = (("nfet_01v8", 5, 1, 0.5, 0.4, 8.0),
                 ("pfet_01v8", 4, 4, 0.5, 0.3, 8.0))
OP_VECTORS    = ("gm", "id", "gds", "gmbs", "vth", "vdsat", "cgg")
NOISE_BATCH   = "tt_1v80_27c"
NOISE_POINT   = ("nfet_01v8", 5, 2, 0.5, 0.0, 12.0)

NOISE_FREQUENCIES = (1e8, 1e9)    # Hz, flicker fit S = B + A/f
PLAN_FLICKER      = 7.7e-9        # V/rtHz at 1 MHz, nfet_01v8, tt
PLAN_AREA         = 48.0          # um2 of gate

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
BATCH_NAME = re.compile(r"([a-z]+)_(\d+)v(\d+)_(m?)(\d+)c")
PRINTED = re.compile(r"(\w+) = (\S+)")

PASS_LINE   = "gmid second calculation: pass"
FAIL_PREFIX = "gmid second calculation failed:"


class CheckFailed(Exception):
    pass


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------

class Block:

    def __init__(self, kind, device, bias, where):
        self.kind = kind
        self.device = device
        self.bias = bias
        self.where = where
        self.columns = None
        self.rows = []

    def describe(self):
        return f"{self.kind} {self.device} " + " ".join(f"{key}={self.bias[key]:g}" for key in BIAS_KEYS)

    def row(self, gm_id):
        found = [row for row in self.rows if row["gm_id"] == gm_id]
        if len(found) != 1:
            count = "no row" if not found else f"{len(found)} rows"
            raise CheckFailed(f"{self.where}: block {self.describe()} has {count} at gm_id = {gm_id:g}")
        return found[0]


class Table:

    def __init__(self, path):
        self.path = path
        self.keys = {}
        self.blocks = []

    def block(self, kind, device, w, l, vds, vsb):
        wanted = {"w": w, "l": l, "vds": vds, "vsb": vsb}
        for block in self.blocks:
            if block.kind == kind and block.device == device and block.bias == wanted:
                return block
        shown = " ".join(f"{key}={wanted[key]:g}" for key in BIAS_KEYS)
        raise CheckFailed(f"{self.path}: no block {kind} {device} {shown}")


def parse_number(word, where, name):
    if not NUMBER.fullmatch(word):
        raise CheckFailed(f"{where}: garbled number {word!r} ({name})")
    value = float(word)
    if not math.isfinite(value):
        raise CheckFailed(f"{where}: {name} is not finite ({word})")
    return value


def parse_block_line(words, where):
    kind, device = words[0], words[1] if len(words) > 1 else ""
    if len(words) != 2 + len(BIAS_KEYS):
        raise CheckFailed(f"{where}: {kind} line needs a device and {' '.join(BIAS_KEYS)}")
    if device not in DEVICES:
        raise CheckFailed(f"{where}: unknown device {device!r}")
    bias = {}
    for key, word in zip(BIAS_KEYS, words[2:]):
        name, _, value = word.partition("=")
        if name != key:
            raise CheckFailed(f"{where}: expected {key}=..., found {word!r}")
        bias[key] = parse_number(value, where, key)
    return Block(kind, device, bias, where)


def parse_columns(block, words, where):
    if len(set(words)) != len(words):
        raise CheckFailed(f"{where}: column line names a column twice")
    for name in BLOCK_COLUMNS[block.kind]:
        if name not in words:
            raise CheckFailed(f"{where}: column line of {block.describe()} lacks {name}")
    block.columns = words


def parse_row(block, words, where):
    if len(words) != len(block.columns):
        raise CheckFailed(f"{where}: row has {len(words)} numbers, the column line names {len(block.columns)}")
    block.rows.append({name: parse_number(word, where, name) for name, word in zip(block.columns, words)})


def batch_from_name(path):
    match = BATCH_NAME.fullmatch(path.stem)
    if not match:
        raise CheckFailed(f"{path}: file name is not PROCESS_SUPPLY_TEMP")
    process, volts, hundredths, minus, degrees = match.groups()
    supply = int(volts) + int(hundredths) / 10 ** len(hundredths)
    temp = -int(degrees) if minus else int(degrees)
    return process, supply, temp


def check_keys(table):
    path = table.path
    for key in ("kit", "batch", "sweep"):
        if key not in table.keys:
            raise CheckFailed(f"{path}: missing key line '{key}'")

    words, where = table.keys["kit"]
    if words != [KIT]:
        raise CheckFailed(f"{where}: kit is {' '.join(words)!r}, not {KIT}")

    words, where = table.keys["batch"]
    if len(words) != 3:
        raise CheckFailed(f"{where}: batch line needs process, supply and temperature")
    process = words[0]
    supply = parse_number(words[1], where, "supply")
    temp = parse_number(words[2], where, "temperature")
    if (process, supply, temp) != batch_from_name(path):
        raise CheckFailed(f"{where}: batch {' '.join(words)} does not match the file name")
    table.process, table.supply, table.temp = process, supply, temp


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckFailed(f"{path}: file not found")
    except OSError as error:
        raise CheckFailed(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise CheckFailed(f"{path}: not a text file")

    table = Table(path)
    block = None
    seen = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if line.startswith("#"):
            continue
        if not words:
            if block is not None and block.columns is None:
                raise CheckFailed(f"{block.where}: block {block.describe()} has no column line")
            block = None
        elif words[0] in BLOCK_COLUMNS:
            if block is not None:
                raise CheckFailed(f"{where}: block starts without a blank line before it")
            block = parse_block_line(words, where)
            name = block.describe()
            if name in seen:
                raise CheckFailed(f"{where}: block {name} repeats the one at line {seen[name]}")
            seen[name] = number
            table.blocks.append(block)
        elif block is not None and block.columns is None:
            parse_columns(block, words, where)
        elif block is not None:
            parse_row(block, words, where)
        elif words[0] in ("kit", "batch", "sweep"):
            if words[0] in table.keys:
                raise CheckFailed(f"{where}: second '{words[0]}' line")
            table.keys[words[0]] = (words[1:], where)
        else:
            raise CheckFailed(f"{where}: unparsed line")
    if block is not None and block.columns is None:
        raise CheckFailed(f"{block.where}: block {block.describe()} has no column line")

    check_keys(table)
    for block in table.blocks:
        if not block.rows:
            raise CheckFailed(f"{block.where}: block {block.describe()} has no rows")
    return table


class Tables:

    def __init__(self, folder):
        self.folder = Path(folder)
        self.loaded = {}

    def get(self, batch):
        if batch not in self.loaded:
            self.loaded[batch] = read_table(self.folder / f"{batch}.txt")
        return self.loaded[batch]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# The difference is taken relative to the smaller figure, so the order of the
# two figures does not matter and the stricter of the two ratios applies.
def compare(label, table_value, second_value, limit, note=""):
    smaller = min(abs(table_value), abs(second_value))
    if math.isfinite(table_value) and math.isfinite(second_value) and smaller > 0:
        difference = abs(table_value - second_value) / smaller
    else:
        difference = math.inf
    line = (f"{label}  {table_value:>13.6e}  {second_value:>13.6e}  {difference * 100:>8.4f} %  {limit:>5.0%}"
            + (f"  {note}" if note else ""))
    failure = None
    if not difference <= limit:
        failure = (f"{' '.join(label.split())} differs by {difference:.2%}, limit {limit:.0%} "
                   f"(table {table_value:.6e}, second {second_value:.6e})")
    return line, failure


def point_label(check, batch, block, row, quantity):
    where = f"{block.device} w={block.bias['w']:g} l={block.bias['l']:g}"
    bias = f"vds={block.bias['vds']:g} vsb={block.bias['vsb']:g}"
    return f"{check:<8} {batch:<13} {where:<21} {bias:<15} {row:<11} {quantity:<8}"


HEADER = (f"{'check':<8} {'batch':<13} {'device':<21} {'bias':<15} {'row':<11} {'quantity':<8}  "
          f"{'table':>13}  {'second':>13}  {'diff':>10}  {'limit':>5}")


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# Like the tool, the check takes the kit only from PDK_ROOT.
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckFailed("PDK_ROOT is not set: the check needs the kit's models")
    return Path(root)


def model_header(table):
    folder = pdk_root() / KIT / "libs.tech" / "combined" / "continuous"
    files = (f"parameters_fet_{table.process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_fet.spice", "models_resistors.spice", "models_capacitors.spice")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise CheckFailed(f"{path}: model file not found")
        lines.append(f'.include "{path}"')
    lines.append(f".temp {table.temp:g}")
    return "\n".join(lines)


def model_vector(device, quantity):
    return f"@m.xm1.msky130_fd_pr__{device}[{quantity}]"


def run_ngspice(label, deck, names):
    program = shutil.which("ngspice")
    if program is None:
        raise CheckFailed(f"{label}: ngspice not found on PATH")

    with tempfile.TemporaryDirectory(prefix="gmid_check_") as folder:
        (Path(folder) / "deck.sp").write_text(deck)
        try:
            result = subprocess.run([program, "-b", "deck.sp"], cwd=folder,
                                    capture_output=True, text=True, errors="replace")
        except OSError as error:
            raise CheckFailed(f"{label}: ngspice did not start ({error.strerror})")

    output = result.stdout.splitlines() + result.stderr.splitlines()
    errors = [line.strip() for line in output if line.strip().lower().startswith("error")]
    if result.returncode < 0:
        raise CheckFailed(f"{label}: ngspice crashed (signal {-result.returncode})")
    if result.returncode != 0:
        reason = errors[0] if errors else "no error line"
        raise CheckFailed(f"{label}: ngspice failed with exit {result.returncode} ({reason})")
    if errors:
        raise CheckFailed(f"{label}: ngspice reported {errors[0]!r}")

    values = {}
    for line in result.stdout.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = parse_number(match.group(2), f"{label}: ngspice output", match.group(1))
    for name in names:
        if name not in values:
            raise CheckFailed(f"{label}: vector {name} missing from ngspice output")
    return values


# Each terminal in the device's own sense: the nfet source at ground, the
# pfet source at the supply, so the pfet table magnitudes apply unchanged.
def terminals(table, device, vgs, vds, vsb):
    if device == "nfet_01v8":
        return {"s": 0.0, "g": vgs, "d": vds, "b": -vsb}
    vdd = table.supply
    return {"s": vdd, "g": vdd - vgs, "d": vdd - vds, "b": vdd + vsb}


def op_deck(table, block, vgs):
    device, bias = block.device, block.bias
    nodes = terminals(table, device, vgs, bias["vds"], bias["vsb"])
    lines = [f"* gmid_check operating point, {device} w={bias['w']:g} l={bias['l']:g}",
             model_header(table),
             "",
             "* bias"]
    lines += [f"v{node} {node} 0 dc {voltage:.9g}" for node, voltage in nodes.items()]
    lines += ["",
              "* device",
              f"xm1 d g s b sky130_fd_pr__{device} w={bias['w']:g} l={bias['l']:g} nf=1",
              "",
              ".control",
              "set num_threads=1",
              "op"]
    for quantity in OP_VECTORS:
        lines += [f"let {quantity} = {model_vector(device, quantity)}", f"print {quantity}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# The drain current flows through a zero-volt source into a 1-ohm
# current-controlled source, so the output noise reads in A/rtHz.
def noise_deck(table, block, vgs):
    device, bias = block.device, block.bias
    nodes = terminals(table, device, vgs, bias["vds"], bias["vsb"])
    f_low, f_high = NOISE_FREQUENCIES
    lines = [f"* gmid_check thermal noise, {device} w={bias['w']:g} l={bias['l']:g}",
             model_header(table),
             "",
             "* bias",
             f"vs s 0 dc {nodes['s']:.9g}",
             f"vg g 0 dc {nodes['g']:.9g} ac 1",
             f"vd dd 0 dc {nodes['d']:.9g}",
             f"vb b 0 dc {nodes['b']:.9g}",
             "",
             "* drain current sense",
             "vm dd d dc 0",
             "hm out 0 vm 1",
             "",
             "* device",
             f"xm1 d g s b sky130_fd_pr__{device} w={bias['w']:g} l={bias['l']:g} nf=1",
             "",
             ".control",
             "set num_threads=1",
             "op",
             f"let gm = {model_vector(device, 'gm')}",
             "print gm",
             f"noise v(out) vg dec {round(math.log10(f_high / f_low))} {f_low:g} {f_high:g}",
             "setplot noise1",
             "let points = length(frequency)",
             "let f_low = frequency[0]",
             "let f_high = frequency[length(frequency) - 1]",
             "let s_low = onoise_spectrum[0]",
             "let s_high = onoise_spectrum[length(frequency) - 1]"]
    lines += [f"print {name}" for name in ("points", "f_low", "f_high", "s_low", "s_high")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# The four checks
# ----------------------------------------------------------------------------

def thermal_voltage(table):
    return BOLTZMANN * (table.temp + KELVIN) / CHARGE


def slope_factor(tables, batch, point):
    table = tables.get(batch)
    block = table.block("dc", *point)
    rows = block.rows
    if len(rows) < 2:
        raise CheckFailed(f"{block.where}: block {block.describe()} needs two rows for the slope")

    first, second = rows[0], rows[1]
    peak = first["gm_id"]
    if any(row["gm_id"] > peak for row in rows[1:]):
        raise CheckFailed(f"{block.where}: first row of {block.describe()} is not the largest gm_id")
    if not (first["id_w"] > 0 and second["id_w"] > 0 and second["vgs"] > first["vgs"]):
        raise CheckFailed(f"{block.where}: first two rows of {block.describe()} give no subthreshold slope")

    slope = math.log(second["id_w"] / first["id_w"]) / (second["vgs"] - first["vgs"])
    ut = thermal_voltage(table)
    return block, peak, ut, 1 / (ut * slope)


def weak_inversion(tables, batch, point):
    block, peak, ut, n = slope_factor(tables, batch, point)
    label = point_label("weak", batch, block, "first", "gm_id")
    return [compare(label, peak, 1 / (n * ut), WEAK_LIMIT, note=f"n {n:.4f}")]


# UT cancels out of the weak-inversion check, so a table swept at the wrong
# temperature would still pass it. The slope factor n hardly moves with
# temperature, and n taken with each table's own UT exposes such a table.
def slope_factor_over_temperature(tables, batch, point):
    block, _, _, n = slope_factor(tables, batch, point)
    _, _, _, n_reference = slope_factor(tables, WEAK_BATCHES[0], point)
    label = point_label("n", batch, block, "first", f"n/{WEAK_BATCHES[0]}")
    return [compare(label, n, n_reference, WEAK_LIMIT)]


def operating_point(tables, batch, point):
    table = tables.get(batch)
    *bias, gm_id = point
    block = table.block("dc", *bias)
    row = block.row(gm_id)
    w = block.bias["w"]

    label = f"{batch} {block.describe()} .op"
    values = run_ngspice(label, op_deck(table, block, row["vgs"]), OP_VECTORS)

    pairs = (("gm",    row["gm_id"] * row["id_w"] * w, values["gm"]),
             ("id",    row["id_w"] * w,                values["id"]),
             ("gds",   row["gds_w"] * w,               values["gds"]),
             ("gmb",   row["gmb_w"] * w,               values["gmbs"]),
             ("vth",   row["vth"],                     values["vth"]),
             ("vdsat", row["vdsat"],                   values["vdsat"]),
             ("cgg",   row["cgg_w"] * w,               values["cgg"]))
    results = []
    for quantity, table_value, op_value in pairs:
        label = point_label("op", batch, block, f"gm_id={gm_id:g}", quantity)
        results.append(compare(label, table_value, abs(op_value), OP_LIMIT))
    return results


def thermal_noise(tables, batch, point):
    table = tables.get(batch)
    *bias, gm_id = point
    block = table.block("noise", *bias)
    row = block.row(gm_id)

    label = f"{batch} {block.describe()} .noise"
    values = run_ngspice(label, noise_deck(table, block, row["vgs"]),
                         ("gm", "points", "f_low", "f_high", "s_low", "s_high"))
    f_low, f_high = values["f_low"], values["f_high"]
    if values["points"] != 2 or not 0 < f_low < f_high:
        raise CheckFailed(f"{label}: noise run gave {values['points']:g} points from {f_low:g} to {f_high:g} Hz, "
                          "not two rising frequencies")
    if not values["gm"] > 0:
        raise CheckFailed(f"{label}: gm of the run is not positive ({values['gm']:g})")

    # two-point fit of S(f) = B + A/f
    s_low, s_high = values["s_low"] ** 2, values["s_high"] ** 2
    white = (s_high * f_high - s_low * f_low) / (f_high - f_low)
    gamma = white / (4 * BOLTZMANN * (table.temp + KELVIN) * abs(values["gm"]))

    label = point_label("noise", batch, block, f"gm_id={gm_id:g}", "gamma")
    return [compare(label, row["gamma"], gamma, GAMMA_LIMIT)]


def flicker_noise(tables, batch, point):
    table = tables.get(batch)
    *bias, gm_id = point
    block = table.block("noise", *bias)
    row = block.row(gm_id)

    density = row["vnf_um"] / math.sqrt(PLAN_AREA)
    label = point_label("flicker", batch, block, f"gm_id={gm_id:g}", f"{PLAN_AREA:g}um2")
    return [compare(label, density, PLAN_FLICKER, FLICKER_LIMIT, note="V/rtHz at 1 MHz against the plan")]


def all_checks():
    for batch in WEAK_BATCHES:
        for point in WEAK_BLOCKS:
            yield weak_inversion, batch, point
    for batch in WEAK_BATCHES[1:]:
        for point in WEAK_BLOCKS:
            yield slope_factor_over_temperature, batch, point
    for point in OP_POINTS:
        yield operating_point, OP_BATCH, point
    yield thermal_noise, NOISE_BATCH, NOISE_POINT
    yield flicker_noise, NOISE_BATCH, NOISE_POINT


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(folder, lines):
    tables = Tables(folder)
    failures = []
    for check, batch, point in all_checks():
        for line, failure in check(tables, batch, point):
            lines.append(line)
            if failure:
                failures.append(f"{FAIL_PREFIX} {failure}")
    return failures


def main(argv):
    if len(argv) > 1:
        print("usage: gmid_check.py [TABLES_FOLDER]")
        print(f"{FAIL_PREFIX} too many arguments")
        return 1
    folder = argv[0] if argv else DEFAULT_TABLES

    lines = [HEADER]
    try:
        failures = run(folder, lines)
    except CheckFailed as failure:
        failures = [f"{FAIL_PREFIX} {failure}"]
    # Report any crash as a failure, never as a traceback or a pass.
    except Exception as error:
        failures = [f"{FAIL_PREFIX} internal error ({type(error).__name__}: {error})"]

    for line in lines + (failures or [PASS_LINE]):
        print(line)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
