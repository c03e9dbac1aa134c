#!/usr/bin/env bash
# Latch check of a gain bench
set -u
deck=${1:?usage: latch_check.sh BENCH_DECK}
folder=$(dirname "$deck")
name=$(basename "$deck")
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Run the bench by hand at typical
echo "running $deck at tt"
if ! (cd "$folder" && ngspice -b "$name") > "$log" 2>&1; then
	echo "error: ngspice failed on $deck"
	tail -n 20 "$log"
	exit 2
fi

# Report a latched integrator
if grep -q "integrator latches" "$log"; then
	grep "integrator latches" "$log"
	echo "result: the integrator latches"
	exit 1
fi
if ! grep -q "^g_net_ns = " "$log"; then
	echo "error: $deck printed no g_net_ns"
	exit 2
fi
grep "^g_net_ns = " "$log"
echo "result: no latch"
