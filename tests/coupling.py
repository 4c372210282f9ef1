#!/usr/bin/env python3
# ============================================================================
# coupling.py -- extracted coupling of chosen nets to others
# ============================================================================

import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

USAGE = ("usage: coupling.py NETLIST NET[,NET...] [--second NET OTHER]\n"
         "  NETLIST: extracted with capacitances; NETs are summed against every other net;\n"
         "  --second: ngspice drives NET with every other net held at 0 V and reads the current into OTHER")

SECOND_LIMIT = 1e-3   # relative, summed against ngspice
FREQUENCY    = 1e6    # Hz

PASS_PREFIX = "coupling:"
FAIL_PREFIX = "coupling failed:"

# SPICE scale suffixes, longest first so that meg wins over m
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


class CheckFailed(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CheckFailed(f"{where}: {text!r} is not a capacitance")
    number, unit = float(match.group(1)), match.group(2).lower()
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return number * scale
    if unit in ("", "farad", "f"):
        return number
    raise CheckFailed(f"{where}: unknown unit {unit!r}")


# Capacitors of the netlist as (net, net, farads)
def capacitors(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckFailed(f"{path}: {error.strerror}")
    found = []
    subcircuit = False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuit = True
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise CheckFailed(f"{where}: a capacitor needs two nets and a value: {line.strip()!r}")
            farads = value(words[3], where)
            if farads < 0:
                raise CheckFailed(f"{where}: negative capacitance {words[3]}")
            found.append((words[1], words[2], farads))
    if not subcircuit:
        raise CheckFailed(f"{path}: no .subckt line, not an extracted netlist")
    if not found:
        raise CheckFailed(f"{path}: no capacitor")
    return found


# Coupling of each chosen net to every other net, greatest first
def coupling(found, nets):
    table = defaultdict(float)
    seen = set()
    for a, b, farads in found:
        seen.update((a, b))
        for net, other in ((a, b), (b, a)):
            if net in nets and other != net:
                table[(net, other)] += farads
    for net in nets:
        if net not in seen:
            raise CheckFailed(f"net {net} has no capacitor")
    return sorted(table.items(), key=lambda item: (-item[1], item[0]))


# ----------------------------------------------------------------------------
# Second calculation
# ----------------------------------------------------------------------------

# Capacitor-only deck: NET carries 1 V AC, every other net a 0 V source, so
# the current into OTHER's source is j w C(NET, OTHER) alone.
def deck(found, net, other):
    nets = sorted({n for a, b, _ in found for n in (a, b)} - {"0"})
    for name in (net, other):
        if name not in nets:
            raise CheckFailed(f"net {name} has no capacitor")
    lines = ["coupling second calculation"]
    lines += [f"C{k} {a} {b} {farads:.9e}" for k, (a, b, farads) in enumerate(found)]
    for k, name in enumerate(nets):
        source = "dc 0 ac 1" if name == net else "dc 0"
        lines.append(f"V{k} {name} 0 {source}")
    probe = nets.index(other)
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        f"let coupling_f = abs(imag(i(v{probe}))) / (2 * pi * {FREQUENCY})",
        "echo \"coupling_f = $&coupling_f\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulated(found, net, other):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "second.sp"
        path.write_text(deck(found, net, other))
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CheckFailed(f"ngspice did not run: {error}")
    printed = re.findall(r"^coupling_f = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(printed) != 1:
        raise CheckFailed(f"ngspice exited {result.returncode} and printed {len(printed)} coupling_f lines")
    return value(printed[0], "ngspice")


def agree(summed, second):
    if second <= 0 or summed <= 0:
        raise CheckFailed(f"summed {summed:.6e} F and ngspice {second:.6e} F must both be positive")
    error = abs(summed - second) / second
    if error > SECOND_LIMIT:
        raise CheckFailed(f"summed {summed * 1e15:.4f} fF against ngspice {second * 1e15:.4f} fF, {error:.2e} apart (limit {SECOND_LIMIT})")
    return error


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    args = argv[1:]
    pair = None
    if "--second" in args:
        at = args.index("--second")
        pair = args[at + 1:at + 3]
        args = args[:at] + args[at + 3:]
        if len(pair) != 2:
            print(USAGE)
            return 2
    if len(args) != 2:
        print(USAGE)
        return 2
    nets = [net for net in args[1].split(",") if net]
    try:
        if not nets:
            raise CheckFailed("no net named")
        found = capacitors(args[0])
        rows = coupling(found, nets)
        if pair:
            summed = sum(f for (a, b), f in rows if (a, b) == tuple(pair))
            if pair[0] not in nets:
                raise CheckFailed(f"--second net {pair[0]} is not one of {','.join(nets)}")
            error = agree(summed, simulated(found, *pair))
    except CheckFailed as error:
        print(f"{FAIL_PREFIX} {error}")
        return 1
    for (net, other), farads in rows:
        print(f"{PASS_PREFIX} {net} {other} {farads * 1e15:.3f} fF")
    for net in nets:
        total = sum(farads for (a, other), farads in rows if a == net and other != "vss" and other not in nets)
        print(f"{PASS_PREFIX} {net} to nets other than vss and {','.join(nets)}: {total * 1e15:.3f} fF")
    if pair:
        print(f"{PASS_PREFIX} second calculation {pair[0]} {pair[1]}: summed {summed * 1e15:.4f} fF, ngspice agrees within {error:.1e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
