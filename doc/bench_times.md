# Bench run times

CPU time of every bench run in one `bash .ci/run` in a fresh clone on commit 97577c6 (8 cores, both
configurations side by side, the drawn cell's at a lower priority), read from the sign-off logs by
`scripts/bench_times.py`. Decks report ngspice's own analysis time (`rusage time`), and command
benches the CPU time of everything they started (`scripts/cpu_time.sh`). The figures are taken on a
loaded machine: the harvest bench at tt took 811 CPU-seconds in a `signoff sim` of its own and 1075
in this run, and the drawn cell's flip runs, which waited behind the macro's jobs, read about three
times their time on an idle machine. The planted faults' reruns run in copies of the project and
are not counted here.

The run took 36 minutes of wall time, against an aim of 30. The macro's rows took 28 minutes and its
planted faults 7.5 more, because signoff runs the faults after every row. The harvest bench started
4 minutes in and its four corners ran for about 21 minutes.

## signoff/haivolt.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| harvest | 4 | 73.4 | 20.1 | 0 |
| flip | 38 | 24.7 | 0.8 | 0 |
| quiescent | 1 | 14.3 | 14.3 | 0 |
| model | 4 | 13.5 | 6.9 | 0 |
| buildup | 8 | 8.2 | 1.1 | 0 |
| hysteresis | 120 | 6.6 | 0.1 | 0 |
| discharge | 4 | 4.6 | 1.3 | 0 |
| flow | 1 | 4.0 | 4.0 | 0 |
| logic | 1 | 0.7 | 0.7 | 0 |
| bias | 4 | 0.3 | 0.1 | 0 |

## signoff/flip_switch.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| flip | 8 | 28.5 | 5.8 | 0 |
