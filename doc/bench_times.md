# Bench run times

CPU time of every bench run in one `bash .ci/run` in a fresh clone on commit d293cef (8 cores, both
configurations side by side, the drawn cell's two runs at a time and the macro's nine), read from
the sign-off logs by `scripts/bench_times.py`. Each deck ends with `scripts/deck_cpu_time.sh`, which
prints the CPU time of its ngspice process, and each command bench prints the CPU time of everything
it started (`scripts/cpu_time.sh`). The machine ran nothing else. The planted faults' reruns run in
copies of the project and are not counted here.

The run took 21 minutes of wall time (1265 s) and 135 CPU-minutes, user plus system time of
`.ci/run` and everything it started, as `.ci/run` prints them. The benches below add up to 123
CPU-minutes; the rest is the build, the extraction and the planted faults. The macro's sign-off
started about a minute in and its rows took 17.1 minutes, its planted faults 3.1 more. The harvest
bench's four corners started 5.1 minutes in and ran side by side for 4.5 (ff_hot) to 9.8 minutes
(tt, which starts from rest); the quiescent deck, 11.3 minutes from the same start, was the longest
run of the sign-off.

A run shares its core's caches with the others, so its CPU time depends on the load: the flip
bench's nominal runs at tt took 40 to 44 CPU-seconds in a `signoff sim` with two simulations on two
cores (commit 2ae86c1) and 58 to 62 in this run.

The same CI on commit 8b6227a, pinned to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME),
took 70 minutes (4176 s) and 133 CPU-minutes and ended without a time-out, both configurations
SIGNOFF OPEN, while other work ran on the remaining six cores. The simulations at once follow the
cores (`nproc`): there the drawn cell's configuration ran one and the macro's three.

## signoff/haivolt.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| flip | 54 | 43.5 | 1.2 | 0 |
| harvest | 4 | 26.5 | 10.0 | 0 |
| quiescent | 1 | 8.9 | 8.9 | 0 |
| hysteresis | 124 | 8.9 | 0.1 | 0 |
| buildup | 8 | 8.5 | 1.3 | 0 |
| discharge | 4 | 8.0 | 2.3 | 0 |
| model | 4 | 7.2 | 3.9 | 0 |
| flow | 1 | 3.3 | 3.3 | 0 |
| logic | 1 | 0.6 | 0.6 | 0 |
| bias | 4 | 0.2 | 0.1 | 0 |

## signoff/flip_switch.toml

| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |
|---|---|---|---|---|
| flip | 8 | 7.6 | 1.1 | 0 |
