# CI times

Each bench's wall time and core time in the last CI run (`.ci/run` on a clean
clone, empty HOME, CI=true, 8 cores; `tools/bench_times.py build/signoff/nakvel`),
against the budget of architecture section 5 (core-minutes for three corners).
A command bench counts as one core in bench_times.py's core time, although
convert and thd run two ngspice each and the model bench four.

Run: `.ci/run` on a clean clone of commit aecc33b, 2026-12-25, 18:06-19:02:
3329 s, exit 2. Beside it ran plain ngspice runs of a diagnosis, one to four processes, for about 20 of its minutes.

| bench | runs | wall time (s) | core time (s) |
|---|---|---|---|
| comparator | 3 | 849 | 1399 |
| convert | 3 | 1130 | 3312 |
| flow | 1 | 119 | 119 |
| logic | 1 | 30 | 30 |
| model | 3 | 1047 | 3078 |
| model_held | 3 | 535 | 1544 |
| noise | 3 | 321 | 476 |
| offset | 90 | 1547 | 6494 |
| thd | 3 | 783 | 2295 |

Each run of the command benches (wall time of one corner, s):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert | 1130 | 1091 | 1089 |
| model | 994 | 1035 | 1047 |
| thd | 783 | 762 | 749 |
| model_held | 516 | 510 | 517 |

The model bench's block runs (wall time, s, four at a time):

| corner | DC low | DC full | held low | held full | noise | offset |
|---|---|---|---|---|---|---|
| tt | 920 | 120 | 992 | 985 | 171 | 171 |
| ss_cold | 870 | 849 | 965 | 964 | 124 | 145 |
| ff_hot | 888 | 823 | 970 | 965 | 112 | 157 |

## Where the time goes, and why the target is missed

signoff hands out one core a run (one run folder, one worker); the command
benches run more than one ngspice inside their run: convert its two decks
side by side, thd its two ranges side by side, the model bench its six block
runs four at a time, model_held its three. At the start of the run signoff
started convert and model at all three corners together with two noise runs:
about twenty ngspice processes on eight cores, so each ran at about 40 % of a
core and the whole-converter runs took 21-23 minutes (about 6.5 minutes each
part alone). With one ngspice a run folder instead, the model bench's six
block runs would take about 24 minutes in a row, and thd's two ranges about
20: the same wall time or worse. The total is the cause: about 330
core-minutes of simulation against 240, so about 41 minutes on eight cores
even with perfect packing.

What one corner costs (a lightly loaded machine, signoff sim, extracted
array):

| run | simulated | wall time alone | what dominates |
|---|---|---|---|
| convert, each of its two decks | 45.3 / 50.8 us | 6-7.5 min | the whole converter with the logic in d_cosim: about 850 timepoints a microsecond, PSP device evaluation about 89 % of the time |
| model, DC deck a range | 33.3 us | 5.2 min | the same as convert (eight conversions a range) |
| model, held tone a range | 8 + 32 samples at 4 us | 6 min | the sampling network and the preamp's window each sample |
| thd, a range | 8 + 64 samples at 4 us | 10-11 min | as the held tone, twice the record |
| offset, a sample | 11-13 transients of 0.7 us | 1.2-1.8 min | the binary search; the 2 ns step since this run adds about 13 % |
| comparator | 16 transients and searches | 5-7 min | the preamp and latch alone |

Where the new work of this change went: thd at 4 us a sample, with its settling run
(288 us a range, was 96 us), the model's held tones likewise (160 us, was
48 us), the latch stress and the comparator's larger preamp (comparator 30
core-minutes, was 17), a second fault on the comparator's gain (three
comparator runs). Not cut here: the whole-converter transients
(convert and the model's DC decks, together about 80 core-minutes), the held
tones in the model and in model_held, which repeat the thd bench's deck
because benches share no results.

## Earlier runs

- CI of 45f2a5f (the same benches with gate capacitors on the latch's SR
  stage and trtol 3 in the d_cosim decks): 3932 s, exit 2 (convert and the
  model stopped at ss_cold, a fault not caught), with three plain ngspice runs
  of a diagnosis beside it for about 40 minutes: convert 1377 s, model 1329 s
  a corner, thd 1090 s, offset 1885 s wall for 90 samples.
- CI of 81f547e (the comparator before the repairs, the thd bench at 1.5 us a
  sample): 2215 s, about 336 core-minutes; convert 19 minutes at its slowest.
