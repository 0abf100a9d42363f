#!/usr/bin/env bash
# Runs a command bench and appends the CPU time of everything it started, for doc/bench_times.md.
"$@"
status=$?

# times must run in this shell: a pipe or a command substitution would report a subshell's children
report=$(mktemp)
times > "$report"
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_time_s = %.1f\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2]
}' "$report"
rm -f "$report"
exit $status
