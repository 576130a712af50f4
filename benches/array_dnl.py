#!/usr/bin/env python3
"""DNL of the 10-bit transfer that one side's array gives, from benches/array.sp's steps.

The record's first line names its steps in order, a group each then the
reference, and the step size and reference capacitor:

    * nakvel array record: steps C8 C7 C6 C5 C4 C3 C2 C1 C0 CD ref vstep 1 cref 1e-12

then one line a step, "index  top-plate step in V" (ngspice's wrdata).

Transfer (differential, VCM-based: D9 needs no switching): the threshold
between codes c and c+1 is decided at the highest bit j in which they differ,
T(c) = sum over i > j of (2*b_i - 1)*C_(i-1), b_i the bits of c. With C_k =
2^k units, T(c) = c - 511. DNL(c) = (T(c) - T(c-1))/LSB - 1 for c = 1..1022,
LSB = (T(1022) - T(0))/1022; the figure is the worst |DNL|.

The unit counts come from the extracted netlist ($SIGNOFF_NETLIST): separate
cap_cmim instances from top to each group's net, and dummies (both plates on vss).
From its wiring capacitors it also prints the largest coupling from C8's bus, and
from the top plate, into a bus that the full range holds at VMID (b7..b0, bd):
C8's bus follows the input in the full range's track, and such a coupling puts a
dv/dt term on the held buses whose size follows their switches' resistance.
"""

import os
import re
import sys

import numpy as np

GROUPS = ["C8", "C7", "C6", "C5", "C4", "C3", "C2", "C1", "C0", "CD"]
UNITS = {"C8": 256, "C7": 128, "C6": 64, "C5": 32, "C4": 16,
         "C3": 8, "C2": 4, "C1": 2, "C0": 1, "CD": 1}
BITS = 10
HELD_AT_VMID = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]   # in the full range
HEADER = re.compile(r"^\*\s*nakvel array record:\s*steps\s+(.*?)\s+vstep\s+(\S+)\s+cref\s+(\S+)\s*$")


class RecordError(Exception):
    """The record or the netlist cannot be read as announced."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what}: not a number: {text!r}") from None
    if not np.isfinite(value):
        raise RecordError(f"{what}: not finite: {text!r}")
    return value


def read_steps(path):
    """{name: capacitance in F} for every group and 'cp', from the deck's record."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except FileNotFoundError:
        raise RecordError(f"{path}: missing (the deck wrote no record)") from None
    except (OSError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: unreadable ({err})") from None
    if not lines:
        raise RecordError(f"{path}: empty")
    match = HEADER.match(lines[0])
    if not match:
        raise RecordError(f"{path}: first line is not an array record header: {lines[0]!r}")
    names = match.group(1).split()
    vstep, cref = number(match.group(2), f"{path}: vstep"), number(match.group(3), f"{path}: cref")
    if sorted(names) != sorted(GROUPS + ["ref"]):
        raise RecordError(f"{path}: steps {names}; expected each of {GROUPS} and ref once")
    if vstep <= 0 or cref <= 0:
        raise RecordError(f"{path}: vstep {vstep} and cref {cref} must be positive")
    rows = lines[1:]
    if len(rows) != len(names):
        raise RecordError(f"{path}: {len(rows)} steps, the header announces {len(names)}")
    steps = {}
    for k, (name, row) in enumerate(zip(names, rows)):
        words = row.split()
        if len(words) != 2 or number(words[0], f"{path}: line {k + 2}") != k:
            raise RecordError(f"{path}: line {k + 2} is not 'index step': {row!r}")
        steps[name] = number(words[1], f"{path}: line {k + 2}") / vstep
    if steps["ref"] <= 0:
        raise RecordError(f"{path}: the reference step is {steps['ref']} V: the top plate did not move")
    node = cref / steps["ref"]
    caps = {name: steps[name] * node for name in GROUPS}
    for name, c in caps.items():
        if c <= 0:
            raise RecordError(f"{path}: group {name} moved the top plate by {steps[name]} V")
    caps["cp"] = node - cref - sum(caps.values())
    return caps


def thresholds(weights):
    """T(c) for c = 0..1022, weights = [C0, ..., C8]."""
    t = np.empty(2**BITS - 1)
    for c in range(2**BITS - 1):
        j = 0
        while (c >> j) & 1:
            j += 1
        t[c] = sum((2 * ((c >> i) & 1) - 1) * weights[i - 1] for i in range(j + 1, BITS))
    return t


def dnl(weights):
    """DNL(c), c = 1..1022, for group weights [C0, ..., C8] in any unit."""
    if len(weights) != BITS - 1:
        raise RecordError(f"{len(weights)} weights; need C0..C8")
    t = thresholds(weights)
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    if lsb <= 0:
        raise RecordError("the transfer does not rise: no LSB")
    return np.diff(t) / lsb - 1


def worst(values):
    """The value of largest magnitude, with its index."""
    k = int(np.argmax(np.abs(values)))
    return k, values[k]


def read_units(path):
    """({group: separate unit instances}, dummies, stray lines) of the extracted cdac_array."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise RecordError(f"{path}: missing netlist") from None
    except OSError as err:
        raise RecordError(f"{path}: unreadable ({err})") from None
    body = re.search(r"^\.subckt\s+cdac_array\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RecordError(f"{path}: no .subckt cdac_array in it")
    ports = body.group(1).split()
    if ports[:1] != ["top"] or ports[-1:] != ["vss"]:
        raise RecordError(f"{path}: cdac_array's ports {ports} are not top ... vss")
    nets = {f"b{g[1:].lower()}": g for g in GROUPS}
    units, dummies, stray = dict.fromkeys(GROUPS, 0), 0, []
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or "cap_cmim" not in (w.lower() for w in words):
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if params.get("m", "1") not in ("1", "1.0") or len(words) < 4 or words[3].lower() != "cap_cmim":
            stray.append(line)
        elif words[1:3] == ["vss", "vss"]:
            dummies += 1
        elif words[1] == "top" and words[2] in nets:
            units[nets[words[2]]] += 1
        else:
            stray.append(line)
    return units, dummies, stray


def read_coupling(path):
    """{frozenset({net, net}): F} of the extracted cdac_array's two-terminal capacitors."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as err:
        raise RecordError(f"{path}: unreadable ({err})") from None
    body = re.search(r"^\.subckt\s+cdac_array\s+.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RecordError(f"{path}: no .subckt cdac_array in it")
    pairs = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or not words[0][:1].upper() == "C":
            continue
        if len(words) != 4:
            raise RecordError(f"{path}: a capacitor line that is not 'name net net value': {line.strip()!r}")
        value = number(words[3], f"{path}: {words[0]}")
        key = frozenset(words[1:3])
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def largest_coupling(pairs, source):
    """(bus, F): the largest capacitance from `source` to a bus held at VMID in the full range."""
    bus = max(HELD_AT_VMID, key=lambda b: pairs.get(frozenset({source, b}), 0.0))
    return bus, pairs.get(frozenset({source, bus}), 0.0)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    record = argv[1] if len(argv) > 1 else os.path.join(folder, "array_steps.txt")
    netlist = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_NETLIST")
    try:
        caps = read_steps(record)
        values = dnl([caps[g] for g in reversed(GROUPS[:-1])])
        code, value = worst(values)
        ctot = sum(caps[g] for g in GROUPS)
        print(f"array: worst DNL {value:+.4f} LSB at code {code + 1}; C8..CD "
              f"{' '.join(f'{caps[g] * 1e15:.3f}' for g in GROUPS)} fF")
        print(f"dnl_lsb = {abs(value):.5f}")
        print(f"ctot_pf = {ctot * 1e12:.5f}")
        print(f"cp_ff = {caps['cp'] * 1e15:.3f}")
        print(f"cp_ratio = {caps['cp'] / ctot:.5f}")
        if netlist is None:
            raise RecordError("SIGNOFF_NETLIST is not set: the unit counts can't be read")
        units, dummies, stray = read_units(netlist)
        for g in GROUPS:
            print(f"units_{g.lower()} = {units[g]}")
        print(f"dummies = {dummies}")
        wrong = sum(units[g] != UNITS[g] for g in GROUPS) + len(stray)
        for line in stray:
            print(f"array: a cap_cmim that is neither a unit nor a dummy: {line.strip()}")
        print(f"unit_count_errors = {wrong}")
        pairs = read_coupling(netlist)
        if not any(len(k) == 2 for k in pairs):
            print("array: the netlist has no wiring capacitors (a schematic): no coupling figures")
        else:
            for source, name in (("b8", "c8"), ("top", "top")):
                bus, value = largest_coupling(pairs, source)
                print(f"array: largest coupling from {source} into a bus at VMID in the full range: "
                      f"{value * 1e15:.2f} fF into {bus}")
                print(f"couple_{name}_vmid_ff = {value * 1e15:.2f}")
    except RecordError as err:
        print(f"array_dnl: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
