# CI times

Each bench's wall time and core time in a CI run (`.ci/run` on a clean
clone, empty HOME, 8 cores; `tools/bench_times.py build/signoff/nakvel
--runs`, which .ci/run prints), against the 7200 s that CI is given.

## CI of bf39c17 (the faults' rows at tt, the thd deck's pin load, the rampgen bench)

Run: `.ci/run` on a clean clone of commit bf39c17, 2026-12-27 10:57-13:03:
7557 s, exit 2. signoff/nakvel.toml ended SIGNOFF OPEN (spec 41 of 41 rows
met in 6156 s; faults 3 of 5 caught in 1310 s, the two open ones the listed
misses in signoff/pending). signoff/cdac_array.toml ended SIGNOFF FAIL: one
layout fault's build failed in 26 s with "No such file or directory:
/tmp/ntap1_code_pre.py" from the kit's PCell library, which preprocesses its
modules into TMPDIR under fixed names and deletes them after loading, so the
two layout faults' builds, run side by side, raced on those files (in earlier
runs they did not meet). Fixed in 38f3b18: `make layout` gives each drawing a
TMPDIR of its own; signoff/cdac_array.toml on a clean clone of 38f3b18 then
ended SIGNOFF PASS four times out of four (faults 2 of 2, 10-12 s). The whole
CI was not rerun on 38f3b18: a run takes about two hours.

For its last 27 minutes (12:36-13:03) a second CI run, of a reordered
configuration since dropped, shared the cores with it and was stopped at
12:59: the faults' reruns (12:41-13:03) ran beside its first 18 minutes, so
their 1310 s is not a figure of this tree. `signoff run signoff/nakvel.toml
--only faults` on a clean clone of f93df91 (the same benches, faults and
netlists), alone on the machine, ran the five reruns in 536 s (13:09:58 to
13:18:54; the last, fault_circuit_model, one model_held run at tt), with the
same verdicts and figures; it was then stopped, since with --only signoff
also reruns a clean copy's rows, which a whole run does not. So the whole run
would take about 90 + 6156 + 536, about 6780 s: under the 7200 s, with
little to spare.

| bench | runs | wall s | core s |
|---|---|---|---|
| comparator | 3 | 628 | 1736 |
| converter | 3 | 5231 | 22918 |
| flow | 1 | 135 | 135 |
| logic | 1 | 40 | 40 |
| model_held | 3 | 602 | 1637 |
| noise | 3 | 219 | 639 |
| offset | 90 | 4712 | 23247 |
| rampgen | 3 | 344 | 574 |
| selftest | 1 | 940 | 3106 |
| testbias | 3 | 120 | 119 |

(A deck bench's core time is its runs' wall time; offset's samples ran two
to a core beside the converter, about 120 s of CPU a sample alone at tt.)

What changed against the CI of 4b8a4b8 (8673 s, exit 0):
- The faults' reruns: each fault reruns its row at every corner of the row,
  the corners one after the other, after every bench. fault_circuit_model
  (three model_held runs) and fault_circuit_pair_width_gain (three comparator
  runs) took 06:46-07:31 there, 2733 s with at most five ngspice on the 8
  cores. Both now fail a row at the typical corner alone
  (model_held_sndr_low_tt, comparator_gain_low_tt): one run each.
- The thd decks: 1160-1215 s of CPU each under the CI's load, against
  1530-1645 s (the ramps and the bias off on the pins were 40 % of their
  device evaluations; the pins now carry the open test switch alone).
  model_held 534-552 s of CPU a corner, against 822-980 s.
- New: the rampgen bench, 574 core-s for three corners; its fault's rerun.
- The converter run at ss_cold took 5231 s of its 90-minute limit: its
  convert_low deck took 3250 s of CPU against 2138 s in the CI of 4b8a4b8,
  at the same 311,143 iterations, so the machine, not the deck, was slower
  then. Every other converter deck took 2180-2400 s of CPU.
- The selftest bench, last in the configuration, started at 12:25 and ran
  alone, four ngspice on the 8 cores, to 12:40: about a quarter of an hour
  in which half the cores had nothing to run.

Where more time could come from, not done here: the selftest bench earlier
in the configuration than the 90 offset samples, so that they fill the
cores at the end (a second run with that order was started and stopped
before its benches ended, so it gave no figure; the converter's runs would
start beside more ngspice, and at ss_cold one already took 87 of its 90
minutes); fewer device evaluations in the convert decks, which carry the
whole macro with the self-test's 210 devices off (about a quarter of their
evaluations); a maximum step of 500 ps only while the latch can regenerate
(doc/design-notes.md, the CI's run time).

## CI of 66bbbfa (before the self-test's blocks)

Run: `.ci/run` on a clean clone of commit 66bbbfa, 2026-12-25/26, 23:27-01:26:
7097 s (118 minutes), exit 0. Beside it ran, for its first 30 minutes, two plain
ngspice runs outside CI (convert_low at 250 ps and the thd deck at the crossing
ff_hot_wcs, doc/design-notes.md and doc/crossings.md), and, for its last 20
minutes, `make` on another clean clone (the converter bench at tt, four
ngspice). signoff/cdac_array.toml ran beside signoff/nakvel.toml (93 array runs,
40 s wall).

How core time is counted: a command bench whose decks run through
model/blocks.py (converter, model_held) counts its decks' own CPU time
(deck.time); a deck bench (offset, noise, comparator) counts each run's wall
time, since signoff records no CPU time for its runs. With 17 to 19 ngspice
runs on the 8 cores for most of the run, a deck run's wall time is up to about
twice its CPU time: offset's samples at tt (beside the converter) took 389-540
s each, those at ss_cold and ff_hot (later, fewer runs beside them) 168-503 s.
The whole run's CPU time was not recorded; the 8 cores were busy for about the
first 100 of the 118 minutes, so it is about 800 core-minutes.

| bench | runs | wall time (s) | core time (s) |
|---|---|---|---|
| comparator | 3 | 582 | 1655 |
| converter | 3 | 3940 | 20095 |
| flow | 1 | 130 | 130 |
| logic | 1 | 35 | 35 |
| model_held | 3 | 601 | 1687 |
| noise | 3 | 276 | 815 |
| offset | 90 | 5202 | 28370 |

Each run (wall time and core time, s; offset's 90 samples summed by corner):

| run | wall time (s) | core time (s) |
|---|---|---|
| converter/tt | 3940 | 6831 |
| converter/ss_cold | 3913 | 6670 |
| converter/ff_hot | 3886 | 6594 |
| offset, 30 samples at tt | 389-540 each | 14079 |
| offset, 30 samples at ss_cold | 168-503 each | 7749 |
| offset, 30 samples at ff_hot | 174-313 each | 6542 |
| comparator/tt, ss_cold, ff_hot | 547, 560, 548 | 1655 |
| model_held/tt, ss_cold, ff_hot | 578, 563, 554 | 1687 (CPU) |
| noise/tt, ss_cold, ff_hot (85 C) | 267, 276, 272 | 815 |
| logic | 35 | 35 |
| flow | 130 | 130 |

The converter bench's decks (wall and CPU time, s; four at a time in each run,
three runs at once):

| corner | convert_low | convert_full | thd_low | thd_full | noise | offset |
|---|---|---|---|---|---|---|
| tt | 3814 / 1883 | 3876 / 1918 | 2975 / 1339 | 2931 / 1323 | 287 / 136 | 424 / 232 |
| ss_cold | 3710 / 1781 | 3849 / 1916 | 2901 / 1299 | 2906 / 1303 | 271 / 128 | 477 / 242 |
| ff_hot | 3713 / 1766 | 3824 / 1872 | 2884 / 1288 | 2845 / 1283 | 272 / 129 | 498 / 255 |

The converter bench alone at tt (`make` on a clean clone of 66bbbfa, started
beside the CI's last 20 minutes and alone after them): 1591 s of wall time,
its decks' CPU time convert_low 1539 s, convert_full 1522 s, thd_low 1167 s,
thd_full 1142 s, noise 91 s, offset 147 s (each deck's wall time equal to its
CPU time): 93 CPU-minutes a corner, against 112 in the CI run.

The planted faults' reruns (after the benches, few cores busy), 1302 s in all:
fault_circuit_model (model_held, three corners) 1300 s wall, 1940 s CPU;
fault_circuit_pair_width_gain (comparator) 1184 s wall; fault_circuit_pair_width
(noise) 171 s; fault_logic 31 s.

### Against the targets of that time

| target | this run | met |
|---|---|---|
| whole CI at most 60 minutes on 8 cores | 118 minutes | no |
| at most 400 core-minutes | about 800 core-minutes (the cores busy for about 100 of the 118 minutes); the converter bench's decks alone 335 CPU-minutes | no |
| no run over 30 minutes | converter runs 65 minutes each beside the other runs, 27 minutes alone (their limit in signoff/nakvel.toml is 90 minutes); every other run under 10 minutes | no |
| every corner, sample and check kept | tt, ss_cold and ff_hot for every bench; 30 offset samples a corner; every row and fault | yes |
| about 40 core-minutes free for the self-test | none | no |

### Where the time went, and why those targets were missed

The cause is the maximum step of 500 ps that every deck where the latch
regenerates now holds (doc/design-notes.md, "The stop at a decision: a
Newton solve to NaN"): the kit's PSP103 and r3_cmc models have no limiting,
so a step across the onset of regeneration can send Newton to NaN, and
ngspice 45 offers one maximum step for a whole transient (TRANinit sets it
once from the tran line), not one for the decisions alone.

- convert's two decks: at 25 ns they took 39,695 and 40,938 timepoints and
  140,203 and 142,891 iterations at tt; at 500 ps 122,690 and 133,664
  timepoints and 313,745 and 336,483 iterations (3.1-3.3 and 2.2-2.4 times).
  A conversion of 4 us took about 3,600 timepoints at 25 ns and takes about
  10,800 at 500 ps (at least 8,000 from the maximum step alone). About 29-32
  CPU-minutes a deck in this run, about twice the old cost.
- offset: each of its 11-16 transients a sample takes 2,184 timepoints and
  5,717 iterations at 500 ps against 1,243 and 3,848 at 2 ns (1.49 times;
  tt, no mismatch sample): the quiet track of 330 ns before the sampling
  instant now sets two thirds of the steps.
- thd decks (no latch, 20 ns step) are unchanged: about 21 CPU-minutes a
  range and corner beside the other runs; the converter bench runs each
  once, where convert, thd and the model bench ran four whole-converter
  transients (convert's two decks and the model's two DC decks) and four
  held tones a corner before.
- The converter bench runs 12 decks of its own at once at the start (four a
  corner), beside offset's samples: with 17-19 ngspice on the 8 cores each
  convert deck took 62-65 minutes of wall time for its 29-32 of CPU, so every
  converter run took about 65 minutes, against 30.

Not tried here, and why: a maximum step bound only around each decision
(ngspice's breakpoints cut the step to a tenth of their spacing and the order
to one, so a window of breakpoints costs more than it saves); dropping a
corner, a sample or a check (not allowed); a larger maximum step (the
500 ps is the bound that ran the stopping deck through, and 946 ps converged
there only after swings to 1.8 V).

## Earlier runs

- CI of aecc33b (convert, thd and the model bench, the whole-converter decks
  at 25 ns): 3329 s, exit 2 (the model's full-range DC deck stopped at tt);
  convert 1130 s, model 1047 s, thd 783 s a corner at their slowest, offset
  1547 s wall for 90 samples.
- CI of 2183a34 (the same benches): 4433 s, exit 0, about 467 CPU-minutes
  with a diagnosis's runs beside it; the model's DC deck stopped at tt again.
- CI of 45f2a5f (the same benches with gate capacitors on the latch's SR
  stage and trtol 3 in the d_cosim decks): 3932 s, exit 2 (convert and the
  model stopped at ss_cold, a fault not caught), with three plain ngspice runs
  of a diagnosis beside it for about 40 minutes: convert 1377 s, model 1329 s
  a corner, thd 1090 s, offset 1885 s wall for 90 samples.
- CI of 81f547e (the comparator before the repairs, the thd bench at 1.5 us a
  sample): 2215 s, about 336 core-minutes; convert 19 minutes at its slowest.

## The self-test's benches

Measured with `signoff sim signoff/nakvel.toml BENCH --corner tt` on this
machine, beside other runs: the testbias bench 25-30 s a corner (about 1.5
core-minutes for three corners, within its budget); the selftest bench 8
runs of 10.3 us of the whole converter at the 500 ps step, four at a time,
2120 CPU-s at tt (35 core-minutes at one corner, against 15 for the bench,
the reason on its row: it runs at tt alone). The rampgen bench: 2.5-4.2
core-minutes a corner (signoff sim). The CI's own times for all three are in
the table of the CI of bf39c17 above.
