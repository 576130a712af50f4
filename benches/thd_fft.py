#!/usr/bin/env python3
"""THD of the sampled-and-held signal, from the records that benches/thd.sp writes.

A record is coherent (gcd(cycles, samples) = 1), or two coherent halves in a row
(gcd 2: each half holds cycles/2 in samples/2). The harmonics 2..9 fold about
N/2 onto bins of their own, none on DC or the fundamental. For a record of two
halves it prints the THD of the whole and of each half, and thd_halves_db, the
largest |half 1 - half 2| of the records read: a record that settles while it
runs reads differently in its two halves, a steady one does not. A record whose
header, row count or values disagree is an error, never a figure. With no
argument it reads thd_full.txt (and thd_low.txt) in $SIGNOFF_DIR.
"""

import math
import os
import re
import sys

import numpy as np

HARMONICS = range(2, 10)
HEADER = re.compile(
    r"^\*\s*nakvel thd record:\s*figure\s+([A-Za-z_][A-Za-z0-9_]*)\s+"
    r"samples\s+(\d+)\s+cycles\s+(\d+)\s*$"
)


class RecordError(Exception):
    """The record cannot be read as announced."""


def read_record(path):
    """Return (figure, cycles, samples) from a record file, or raise RecordError."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.strip() for line in handle]
    except FileNotFoundError:
        raise RecordError(f"{path}: missing (the deck wrote no record)") from None
    except (OSError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: unreadable ({err})") from None
    lines = [line for line in lines if line]
    if not lines:
        raise RecordError(f"{path}: empty")
    match = HEADER.match(lines[0])
    if not match:
        raise RecordError(f"{path}: first line is not a thd record header: {lines[0]!r}")
    figure, n, m = match.group(1), int(match.group(2)), int(match.group(3))
    if n < 16 or n % 2:
        raise RecordError(f"{path}: announced {n} samples; need an even count >= 16")
    if not 0 < m < n / 2 or math.gcd(m, n) not in (1, 2):
        raise RecordError(f"{path}: {m} cycles in {n} samples is not coherent "
                          "(need 0 < M < N/2, gcd 1, or gcd 2 for two coherent halves)")
    g = math.gcd(m, n)
    bins = [harmonic_bin(h, m // g, n // g) for h in HARMONICS]
    if n // g < 16 or len(set(bins)) != len(bins) or set(bins) & {0, m // g}:
        raise RecordError(f"{path}: with {m // g} cycles in {n // g} samples the harmonics 2..9 "
                          f"land on bins {bins}: not each on a bin of its own")
    body = lines[1:]
    if len(body) != n:
        raise RecordError(f"{path}: announced {n} samples, found {len(body)} rows")
    values = np.empty(n)
    for row, line in enumerate(body):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            index, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path}: row {row + 2} is garbled: {line!r}") from None
        if index != row or not math.isfinite(value):
            raise RecordError(f"{path}: row {row + 2} has index {fields[0]} or value {fields[1]} out of order or not finite")
        values[row] = value
    return figure, m, values


def harmonic_bin(h, cycles, n):
    """DFT bin (0..N/2) where harmonic h of a tone of `cycles` cycles in n samples lands."""
    k = (h * cycles) % n
    return n - k if k > n // 2 else k


def thd_dbc(values, cycles):
    """THD in dBc: harmonics 2..9 (aliased bins folded) over the fundamental."""
    n = len(values)
    spectrum = np.fft.rfft(values - np.mean(values))
    power = np.abs(spectrum) ** 2
    fundamental = power[cycles]
    if not fundamental > 0:
        raise RecordError("no fundamental in the record")
    bins = {harmonic_bin(h, cycles, n) for h in HARMONICS}
    if bins & {0, cycles}:
        raise RecordError(f"a harmonic folds onto DC or the fundamental with {cycles} cycles in {n} samples")
    harmonics = sum(power[k] for k in bins)
    if harmonics <= 0:
        return -math.inf
    return 10.0 * math.log10(harmonics / fundamental)


def halves(values, cycles):
    """(THD of the first half, of the second half) of a record of two coherent halves."""
    n = len(values)
    if n % 2 or cycles % 2 or math.gcd(cycles // 2, n // 2) != 1:
        raise RecordError(f"{cycles} cycles in {n} samples: the halves are not coherent records")
    return thd_dbc(values[: n // 2], cycles // 2), thd_dbc(values[n // 2:], cycles // 2)


def default_records():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    records = [os.path.join(folder, "thd_full.txt")]
    low = os.path.join(folder, "thd_low.txt")
    if os.path.exists(low):
        records.append(low)
    return records


def main(argv):
    records = argv[1:] or default_records()
    status = 0
    spread = []
    for path in records:
        try:
            figure, cycles, values = read_record(path)
            thd = thd_dbc(values, cycles)
            first, second = halves(values, cycles)
        except RecordError as err:
            print(f"thd_fft: {err}", file=sys.stderr)
            status = 1
            continue
        stem = figure[:-4] if figure.endswith("_dbc") else figure
        print(f"{figure} = {thd:.2f}")
        print(f"{stem}_half1_dbc = {first:.2f}")
        print(f"{stem}_half2_dbc = {second:.2f}")
        spread.append(abs(first - second))
    if status == 0:
        print(f"thd_halves_db = {max(spread):.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
