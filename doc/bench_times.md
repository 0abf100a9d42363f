# Bench run times

CPU time of every bench run in one `bash .ci/run` in a fresh clone on commit d67c8ca (8 cores, both
configurations side by side, the drawn cell's two runs at a time and the macro's nine), read from
the sign-off logs by `scripts/bench_times.py`. Each deck ends with `scripts/deck_cpu_time.sh`, which
prints the CPU time of its ngspice process, and each command bench prints the CPU time of everything
it started (`scripts/cpu_time.sh`). The machine ran nothing else. The planted faults' reruns run in
copies of the project and are not counted here.

The run took 18 minutes of wall time (1089 s) and 113 CPU-minutes, user plus system time of
`.ci/run` and everything it started, as `.ci/run` prints them. The benches below add up to 103
CPU-minutes; the rest is the build, the extraction and the planted faults. The macro's sign-off
started about a minute in and its rows took 14.6 minutes, its planted faults 2.6 more. The harvest
bench's four corners started 3.7 minutes in and ran side by side for 4.5 (ss_hot) to 8.0 minutes
(tt, which starts from rest); the quiescent deck, 11 minutes from the same start, was the longest
run of the sign-off.

## signoff/haivolt.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| flip | 54 | 34.9 | 1.0 | 0 |
| harvest | 4 | 23.8 | 8.5 | 0 |
| quiescent | 1 | 8.5 | 8.5 | 0 |
| buildup | 8 | 8.3 | 1.2 | 0 |
| model | 4 | 7.1 | 3.8 | 0 |
| hysteresis | 120 | 6.0 | 0.1 | 0 |
| discharge | 4 | 3.4 | 1.0 | 0 |
| flow | 1 | 2.9 | 2.9 | 0 |
| logic | 1 | 0.7 | 0.7 | 0 |
| bias | 4 | 0.2 | 0.1 | 0 |

## signoff/flip_switch.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| flip | 8 | 7.3 | 1.0 | 0 |
