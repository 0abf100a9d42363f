#!/usr/bin/env bash
# Prints the CPU time of the ngspice process whose `shell` command started this script, as
# "cpu_time_s = N", for doc/bench_times.md. ngspice's own `rusage time` gives the elapsed time of the
# last analysis since a reset only, which leaves out the earlier runs of a deck that runs several and
# grows when the machine is loaded.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat "/proc/$pid/comm" 2>/dev/null)" != ngspice ]; do
    pid=$(awk '{print $4}' "/proc/$pid/stat" 2>/dev/null || echo 1)
done
if [ "$pid" -le 1 ]; then
    echo "deck_cpu_time: no ngspice process above this script"
    exit 0
fi
# on a line of its own, whatever ngspice printed last; fields 14 and 15 of /proc/PID/stat are the
# user and system time in clock ticks
echo
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_time_s = %.1f\n", ($14 + $15) / tick }' "/proc/$pid/stat"
