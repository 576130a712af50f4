# CI times

Each bench's wall time and core time in the last CI run (`.ci/run` on a clean
clone, empty HOME, CI=true, 8 cores; `tools/bench_times.py build/signoff/nakvel`),
against the budget of architecture section 5 (core-minutes for three corners).

Run: `.ci/run` on a clean clone of commit 6647cb9, 2026-12-25, 05:43-06:28:
2718 s (45 minutes), exit 0, `signoff run signoff/nakvel.toml` ending SIGNOFF
OPEN and `signoff run signoff/cdac_array.toml` SIGNOFF PASS, side by side. The
machine was shared during this run: five crossing runs and up to three other
simulations ran beside it for its first 15 minutes and up to three for the
rest, so these times are high by an unmeasured share.

| bench | runs | wall time (s) | core time (s) | core-minutes | budget (core-min) |
|---|---|---|---|---|---|
| convert | 3 | 1456 | 4298 | 72 | 30: over |
| offset | 90 | 2067 | 11091 | 185 | 90: over |
| thd | 3 | 690 | 2008 | 33 | 15: over |
| comparator | 3 | 419 | 1230 | 21 | none |
| noise | 3 | 195 | 577 | 10 | 3: over |
| logic | 1 | 0 | 0 | 0 | 2 |
| array (signoff/cdac_array.toml) | 93 | 34 | 120 | 2 | none |

signoff's own parts: nakvel spec 2635 s, its fault (noise_low at three
corners) 43 s; cdac_array DRC 29 s, LVS 2 s, extraction 2 s, spec 37 s,
faults 27 s.

## Where the whole-converter run spent its time, before and after

Profile of the convert bench (plain ngspice on signoff's run deck, `rusage`):

| netlist, settings | simulated | analysis time | timepoints | rejected | iterations |
|---|---|---|---|---|---|
| groups as one cap_cmim each, abstol 1e-13 (CI of 87c01c3) | 9.25 us at tt | 119 s | 10,778 | 2,356 (22 %) | 35,398 |
| groups as one cap_cmim each, abstol 1e-13 | first 6 us at tt | 46.5 s | 6,205 | 1,271 | 20,177 |
| the array as units (m = n, or the extracted 612 units a side), abstol 1e-13 | first 6 us at tt | > 13 min (stopped) | - | - | - |
| the extracted array, abstol at ngspice's 1 pA (now) | first 6 us at tt | 61 s | 6,203 | 1,226 | - |

The cause of the worst of it: the kit's cap_cmim has a 55 mohm series
resistor, so 256 units in parallel put about 4,600 S on a node, and with
abstol 1e-13 Newton hardly converged. abstol is back at its default; the
offset bench keeps its repeat at a tighter reltol for a transient that stops.
The offset bench's transient is compressed to what a DC input needs (track
200 ns: ten top-switch time constants at ss_cold; array settling 125 ns:
eight driver time constants), with the thresholds unchanged to the search's
step, and the two configurations run side by side.

## The miss

Target: <= 30 min wall on 8 cores, <= 240 core-minutes, no single run over
15 minutes. This run: 45 min wall, 320 core-minutes, the convert runs 24 min
each, on a shared machine. The single convert run took 13-14 min alone before
the extracted array entered it (787 s at tt, 861 s at ff_hot: signoff sim,
schematic, one core), and 18 min on the extracted array with three runs side
by side (1,074-1,094 s). The offset bench is the largest part: 123 s a sample
on the extracted array here (1,224 cap_cmim, each with its own internal node,
in a 20-transient search). Not cut yet: the offset bench's per-sample cost on
the extracted array, and the convert run's length on it.
