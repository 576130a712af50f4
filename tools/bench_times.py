#!/usr/bin/env python3
"""Print each bench's wall time and core time from the run folders that `signoff run` leaves.

Usage: bench_times.py build/signoff/NAME [--markdown] [--runs]

A run folder (spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N) holds the
command line, written when the run starts (run.log.cmd for a deck,
command.log.cmd for a command bench), and the log, written until it ends
(run.log or command.log). A bench's wall time is from its first run's start
to its last run's end; its core time is the sum over its runs. A run's core
time is its wall time, except for a command bench whose decks ran through
model/blocks.py: each deck's folder holds deck.time (its wall and its
ngspice's CPU seconds), and the run's core time is the sum of those CPU
times. --runs adds one line a run folder. A missing folder, a run folder
without a command line and its log, or a garbled deck.time is an error
(exit 2), never a zero.
"""
import sys
from pathlib import Path


def deck_cpu(run):
    """Sum of the CPU seconds in the deck.time files under a command bench's run, or None."""
    files = sorted(run.glob("*/deck.time"))
    if not files:
        return None
    total = 0.0
    for path in files:
        words = path.read_text(encoding="ascii", errors="replace").split()
        try:
            if len(words) != 4 or words[0] != "wall_s" or words[2] != "cpu_s":
                raise ValueError
            total += float(words[3])
        except ValueError:
            raise SystemExit(f"bench_times: {path} is garbled: {' '.join(words)!r}") from None
    return total


def times(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_times: no run folders under {spec}")
    table, per_run = [], []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise SystemExit(f"bench_times: {bench} has no run folders")
        spans, cores = [], []
        for run in runs:
            pairs = [(run / f"{log}.cmd", run / log) for log in ("run.log", "command.log")]
            found = [(cmd, log) for cmd, log in pairs if cmd.is_file() and log.is_file()]
            if len(found) != 1:
                raise SystemExit(f"bench_times: {run} lacks a command line and its log (run.log or command.log)")
            cmd, log = found[0]
            start, end = cmd.stat().st_mtime, log.stat().st_mtime
            cpu = deck_cpu(run) if log.name == "command.log" else None
            spans.append((start, end))
            cores.append(end - start if cpu is None else cpu)
            per_run.append((f"{bench.name}/{run.name}", end - start, cores[-1]))
        wall = max(e for _, e in spans) - min(s for s, _ in spans)
        table.append((bench.name, len(runs), wall, sum(cores)))
    return table, per_run


def main(argv):
    if len(argv) < 2 or argv[1].startswith("-"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        table, per_run = times(argv[1])
    except SystemExit as exc:
        print(exc, file=sys.stderr)
        return 2
    md = "--markdown" in argv
    print("| bench | runs | wall time (s) | core time (s) |" if md else f"{'bench':<12} {'runs':>5} {'wall s':>8} {'core s':>8}")
    if md:
        print("|---|---|---|---|")
    for name, n, wall, core in table:
        print(f"| {name} | {n} | {wall:.0f} | {core:.0f} |" if md else f"{name:<12} {n:>5} {wall:>8.0f} {core:>8.0f}")
    if "--runs" in argv:
        print()
        print("| run | wall time (s) | core time (s) |" if md else f"{'run':<32} {'wall s':>8} {'core s':>8}")
        if md:
            print("|---|---|---|")
        for name, wall, core in per_run:
            print(f"| {name} | {wall:.0f} | {core:.0f} |" if md else f"{name:<32} {wall:>8.0f} {core:>8.0f}")
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
