# CI times

Each bench's wall time and core time in the last CI run (`.ci/run` on a clean
clone, 8 cores; `tools/bench_times.py build/signoff/nakvel`), against the
budget of architecture.md section 5 (core-minutes for three corners).

CI_TIMES_TABLE
