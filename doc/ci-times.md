# CI times

Each bench's wall time and core time in the last CI run (`.ci/run` on a clean
clone, empty HOME, CI=true, 8 cores; `tools/bench_times.py build/signoff/nakvel`),
against the budget of architecture section 5 (core-minutes for three corners).

Run: `.ci/run` on a clean clone of commit 81f547e, 2026-12-25, 10:53-11:30:
2215 s (37 minutes), exit 0, `signoff run signoff/nakvel.toml` ending SIGNOFF
OPEN (noise_ktc_check, pending) and `signoff run signoff/cdac_array.toml`
SIGNOFF PASS, side by side. Nothing else ran on the machine.

| bench | runs | wall time (s) | core time (s) | core-minutes | budget (core-min) |
|---|---|---|---|---|---|
| convert | 3 | 1157 | 3456 | 58 | 30: over |
| offset | 90 | 1118 | 3987 | 66 | 90 |
| model | 3 | 773 | 8180 (its 18 block runs; the table of bench_times.py gives the commands' 2291) | 136 | 45: over |
| thd | 3 | 587 | 1746 | 29 | 15: over |
| comparator | 3 | 451 | 994 | 17 | none |
| noise | 3 | 343 | 534 | 9 | 3: over |
| model_held | 3 | 151 | 424 | 7 | none |
| flow | 1 | 74 | 74 | 1 | 20 |
| logic | 1 | 21 | 21 | 0 | 2 |
| array (signoff/cdac_array.toml) | 93 | 30 | 113 | 2 | none |

signoff's own parts: nakvel spec 1858 s, its faults 282 s (noise_low,
model_held_sndr_low at three corners each, logic_bench once); cdac_array DRC
30 s, LVS 1 s, extraction 1 s, spec 32 s, faults 25 s. In all about 336
core-minutes.

The model bench runs its six block simulations four at a time: two DC runs
of the whole converter (eight conversions a range, 714-737 s each), two held
tones (32 samples, 477-522 s), the noise deck (140 s) and the offset deck with
no mismatch sample (123-140 s); its numpy part (60 code-density records of
1.17 M samples and 60 coherent records a corner) takes under a minute.

Before (`.ci/run` on a clean clone of 62d5a2e, the same tree but the model's
held tone on 64 samples): 3064 s, model 927 s a corner (held tones 852-886 s
each under that run's heavier load), convert 1337 s. Before that (6647cb9,
with no model, flow or logic bench): 2718 s on a shared machine, offset 185
core-minutes (22 transients a sample), convert 72.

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

Target: about 30 min wall on 8 cores, <= 240 core-minutes, no single run over
15 minutes. This run: 37 min wall, about 336 core-minutes; the longest runs
are convert (19 min at tt and ss_cold) and the model bench (13 min a corner).
Cut since the last record, with the figures unchanged (doc/design-notes.md):
the offset search (11-12 transients a sample, not 22: 66 core-minutes, not
185), trtol 3 in the two d_cosim decks (convert and model_dc; trtol 7 stopped
at ss_cold), the model's held tone on 32 samples. Not cut yet: the whole
converter's transient (convert's 90.8 us and the model's 2 x 33.3 us a
corner), which the extracted array's 1,224 cap_cmim (each with its own
series-resistor node) and the edges of the d_cosim bridges dominate; and the
model bench's duplicate of the thd bench's held tones, which the rule that
benches share no results requires.
