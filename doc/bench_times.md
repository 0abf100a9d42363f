# Bench run times

CPU time of every bench run in one `bash .ci/run` in a fresh clone on commit 8a42e2a (8 cores, both
configurations side by side, the drawn cell's two runs at a time), read from the sign-off logs by
`scripts/bench_times.py`. Each deck ends with `scripts/deck_cpu_time.sh`, which prints the CPU time
of its ngspice process, and each command bench prints the CPU time of everything it started
(`scripts/cpu_time.sh`). The figures are taken on a loaded machine: the harvest deck at tt took 596
CPU-seconds beside two other runs, and 1011 CPU-seconds with its gate-level logic deck in this run.
The planted faults' reruns run in copies of the project and are not counted here.

The run took 26 minutes of wall time (1567 s), against an aim of 30, while for part of it up to
three single ngspice runs of another study shared the machine. The macro's rows took 21.8 minutes
and its planted faults 3.6 more, because signoff runs the faults after every row. The harvest
bench started 3.5 minutes in and its four corners ran for 16 to 18 minutes, the longest runs of
the sign-off.

## signoff/haivolt.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| harvest | 4 | 67.4 | 17.7 | 0 |
| flip | 38 | 36.4 | 1.3 | 0 |
| quiescent | 1 | 12.1 | 12.1 | 0 |
| model | 4 | 9.5 | 5.0 | 0 |
| buildup | 8 | 8.4 | 1.2 | 0 |
| hysteresis | 120 | 6.7 | 0.1 | 0 |
| discharge | 4 | 3.6 | 1.0 | 0 |
| flow | 1 | 3.6 | 3.6 | 0 |
| logic | 1 | 0.9 | 0.9 | 0 |
| bias | 4 | 0.2 | 0.1 | 0 |

## signoff/flip_switch.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| flip | 8 | 7.6 | 1.3 | 0 |
