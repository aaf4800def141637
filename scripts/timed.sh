#!/usr/bin/env bash
# Run one job of the flow and write its wall and CPU seconds (user + system of everything it ran and
# waited for: bash's `times`) to FILE, as `wall cpu`; exits as the job did.  The test report
# (tests/run.tcl -report) prints these: each test's and the largest jobs' cost.
#   scripts/timed.sh FILE COMMAND [ARG ...]
f=$1; shift
mkdir -p "$(dirname "$f")"
s=$(date +%s.%N)
"$@"
rc=$?
e=$(date +%s.%N)
# `times`: the shell's user and system time, then its children's (e.g. 1m2.500s 0m0.310s); written
# to a file by this shell itself (in a pipe or $(...) it would run in a child, which has no children)
times > "$f.times"
cpu=$(sed -n 2p "$f.times" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%.2f", s }'); rm -f "$f.times"
echo "$(awk -v s="$s" -v e="$e" 'BEGIN { printf "%.2f", e - s }') $cpu" > "$f"
exit $rc
