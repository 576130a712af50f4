#!/usr/bin/env python3
"""The datasheet's results table from a whole `signoff run`.

Usage: results_table.py CONFIG RUN_FOLDER

Reads the rows of CONFIG (its [[spec]] entries and those of the files it
includes) and the figures that signoff left in RUN_FOLDER/spec/values.csv
(build/signoff/NAME after `signoff run`), and prints one Markdown row a [[spec]] row: its limit, the
figure at tt, the worst figure with its corner, the margin to the limit, and
what the figure comes from. A row with no figure in the file is printed as
'not run', never as a value; an unreadable file or line is an error (exit 2).
The converter bench's dnl_, inl_, sndr_ and agreement_ figures and the model_held
bench's are the model's; the rest are transistors'. The netlist of a transistor
figure is read from its bench's run folders:
'extracted array' when their cells.spice holds cdac_array as Magic extracted
it (signoff's own label for such runs is 'schematic', since the other blocks
are schematics), else 'schematic'.
"""

import csv
import math
import sys
import tomllib
from pathlib import Path


def fail(message):
    print(f"results_table: {message}", file=sys.stderr)
    raise SystemExit(2)


def load_config(path, seen=()):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        fail(f"{path}: {err}")
    rows, cells = list(data.get("spec", [])), list(data.get("cell", []))
    inc = data.get("include")
    for name in ([inc] if isinstance(inc, str) else inc or []):
        if name in seen:
            fail(f"{path}: includes {name} twice")
        more_rows, more_cells = load_config(name, seen + (name,))
        rows, cells = more_rows + rows, more_cells + cells
    return rows, cells


def load_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                fail(f"{path}: header {reader.fieldnames} is not signoff's values.csv")
            for n, rec in enumerate(reader, start=2):
                try:
                    value = float(rec["value"])
                except (TypeError, ValueError):
                    fail(f"{path}: line {n}: value {rec['value']!r} is not a number")
                corner = rec["where"].replace(",", " ").split()[0]
                values.setdefault(rec["row"], []).append((corner, rec["where"], value, rec["netlist"]))
    except OSError as err:
        fail(f"{path}: {err.strerror}")
    return values


def extracted_in(folder, bench):
    runs = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        fail(f"{folder}/spec/{bench}: no run folder with its cells.spice")
    return "extracted by Magic" in runs[0].read_text()


# the converter bench prints the transistors' figures and the model's: these are the model's
MODEL_FIGURES = ("dnl_", "inl_", "sndr_", "agreement_")


def source(row, folder):
    bench, figure = row["figure"].split(".", 1)
    if bench == "model_held" or (bench == "converter" and figure.startswith(MODEL_FIGURES)):
        return "model, extracted array"
    if bench == "logic":
        return "RTL (Verilator, Icarus)"
    if bench == "flow":
        return "routed logic (OpenROAD)"
    return "transistors, " + ("extracted array" if extracted_in(folder, bench) else "schematic")


def fmt(x):
    if x == 0 or not math.isfinite(x):
        return f"{abs(x) if x == 0 else x:g}"
    return f"{x:.4g}"


def main(argv):
    if len(argv) != 3:
        fail("usage: results_table.py CONFIG RUN_FOLDER")
    rows, _ = load_config(argv[1])
    folder = argv[2]
    values = load_values(Path(folder) / "spec" / "values.csv")
    print("| row | limit | tt | worst (corner) | margin | from |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
        limit = " and ".join(t for t in ((f">= {lo:g}" if lo is not None else ""),
                                         (f"<= {hi:g}" if hi is not None else "")) if t)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        got = values.get(row["name"])
        if not got:
            print(f"| {name} | {limit} {unit} | not run | not run | - | {source(row, folder)} |")
            continue
        def badness(v):
            return max((lo - v) if lo is not None else -math.inf, (v - hi) if hi is not None else -math.inf)
        worst = max(got, key=lambda g: badness(g[2]))
        margin = -badness(worst[2])
        tt = [g[2] for g in got if g[0] == "tt"]
        tt_text = fmt(max(tt, key=badness)) if tt else "-"
        print(f"| {name} | {limit} {unit} | {tt_text} | {fmt(worst[2])} ({worst[1]}) | "
              f"{fmt(margin)} | {source(row, folder)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
