# CI times

Each bench's wall time and core time in the last CI run (`.ci/run` on a clean
clone, 8 cores; `tools/bench_times.py build/signoff/nakvel`), against the
budget of architecture.md section 5 (core-minutes for three corners).

Run: `.ci/run` on a clean clone, 2026-12-24, whole CI 1877 s (31 minutes),
`signoff run` ending SIGNOFF OPEN.

| bench | runs | wall time (s) | core time (s) | core-minutes | budget (core-min) |
|---|---|---|---|---|---|
| convert | 3 | 898 | 2572 | 43 | 30: over |
| offset | 90 | 1322 | 7538 | 126 | 90: over |
| thd | 3 | 610 | 1793 | 30 | 15: over |
| comparator | 3 | 365 | 1039 | 17 | none (block bench added since) |
| noise | 3 | 29 | 81 | 1.4 | 3 |
| logic | 1 | 0 | 0 | 0 | 2 |

Over budget, and not cut down by dropping corners or samples:
- convert: about 15 minutes of one core a corner for 90 us of the whole
  converter (about 300 PSP transistors at trtol 1, which XSPICE sets).
- offset: about 1.4 core-minutes a sample (22 front-end transients), with
  the trtol 1 that the numerical stops required.
- thd: two ranges (the low range since case S2), 64 held samples each.
The whole CI stayed about at its 30-minute aim on 8 cores; on 2 cores it would
take about two hours.
