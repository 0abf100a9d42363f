# Bench run times

CPU time of every bench run in one `bash .ci/run` in a fresh clone on commit aa516cd (8 cores, both
configurations side by side), read from the sign-off logs by `scripts/bench_times.py`. Decks report
ngspice's own analysis time (`rusage time`), and command benches the CPU time of everything they
started (`scripts/cpu_time.sh`). The planted faults' reruns run in copies of the project and are not
counted. That run took about 34 minutes of wall time, against an aim of 30, and its longest job was
the harvest bench at one corner.

## signoff/haivolt.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| harvest | 4 | 76.8 | 20.2 | 0 |
| hysteresis | 120 | 25.4 | 0.3 | 0 |
| model | 4 | 24.3 | 6.5 | 0 |
| flip | 38 | 24.0 | 1.2 | 0 |
| buildup | 8 | 9.6 | 1.3 | 0 |
| quiescent | 1 | 4.9 | 4.9 | 0 |
| flow | 1 | 3.9 | 3.9 | 0 |
| discharge | 4 | 3.7 | 1.1 | 0 |
| logic | 1 | 1.1 | 1.1 | 0 |
| bias | 4 | 0.2 | 0.1 | 0 |

## signoff/flip_switch.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| flip | 8 | 8.0 | 1.0 | 0 |
