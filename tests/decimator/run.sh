#!/usr/bin/env bash
# tonebit decimator benches
set -uo pipefail
cd "$(dirname "$0")/../.."

build=build/decimator
sources="rtl/tonebit_dig.sv tests/decimator/decimator_reference.sv"

fail() {
	echo "error: $*" >&2
	exit 1
}

# Check the simulator
for tool in iverilog vvp; do
	command -v "$tool" >/dev/null || fail "$tool is not on PATH, so the decimator benches cannot run"
done

# Compile both benches from an empty folder
rm -rf "$build"
mkdir -p "$build"
start=$(date +%s)
echo "compiling decimator_tb and reset_tb into $build"
iverilog -g2012 -Wall -s decimator_tb -o "$build/decimator_tb.vvp" $sources tests/decimator/decimator_tb.sv ||
	fail "iverilog could not compile decimator_tb"
iverilog -g2012 -Wall -s reset_tb -o "$build/reset_tb.vvp" rtl/tonebit_dig.sv tests/decimator/reset_tb.sv ||
	fail "iverilog could not compile reset_tb"

# Run one bench, keep its log and insist on its figures
run_bench() {
	local bench=$1
	shift
	vvp -n "$build/$bench.vvp" | tee "$build/$bench.log"
	local status=${PIPESTATUS[0]}
	[ "$status" -eq 0 ] || fail "$bench stopped with status $status before its end"
	grep -q '\$finish called' "$build/$bench.log" || fail "$bench did not reach its \$finish"
	for figure in "$@"; do
		[ "$(grep -cE "^$figure = -?[0-9]+\$" "$build/$bench.log")" -eq 1 ] ||
			fail "$bench printed no single '$figure' line, so its run is void"
	done
}

run_bench decimator_tb checks failures
run_bench reset_tb reset_unknowns
echo "decimator benches ran in $(($(date +%s) - start)) s"
