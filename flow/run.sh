#!/usr/bin/env bash
# tonebit_dig OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

export TONEBIT_ROOT=$PWD
work=$TONEBIT_ROOT/build/flow
corners=(slow fast)

fail() {
	echo "flow: FAILED: $*" >&2
	exit 1
}

# Check the tools and the kit
for tool in make openroad yosys python3; do
	command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
gnu_time=$(type -P time) || fail "missing tool: GNU time"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the OpenROAD flow"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT holds no sky130A standard cells"

# OpenROAD takes two threads, because CI shares the machine.
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$TONEBIT_ROOT/flow/config.mk"
	WORK_HOME="$work" NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")

setting() {
	local line
	line=$(cd "$work" && "${orfs[@]}" -s "print-$1" | grep "^$1: ") || fail "cannot read $1 from flow/config.mk"
	line=${line#"$1: "}
	[ -n "$line" ] || fail "$1 is empty in flow/config.mk"
	echo "$line"
}

# Start from an empty folder, because make would keep steps whose settings changed
rm -rf "$work"
mkdir -p "$work/slack"
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# Run the stock flow step by step
wall_total=0
cpu_total=0
for step in synth floorplan place cts route finish; do
	log=$work/$step.log
	if ! (cd "$work" && "$gnu_time" -f '%e %U %S' -o "$work/$step.time" "${orfs[@]}" "$step") >"$log" 2>&1; then
		tail -n 30 "$log" >&2
		fail "flow step $step, log in $log"
	fi
	read -r wall user kernel <"$work/$step.time" || fail "no time for step $step"
	cpu=$(awk -v user="$user" -v kernel="$kernel" 'BEGIN { printf "%.1f", user + kernel }')
	wall_total=$(awk -v total="$wall_total" -v add="$wall" 'BEGIN { printf "%.1f", total + add }')
	cpu_total=$(awk -v total="$cpu_total" -v add="$cpu" 'BEGIN { printf "%.1f", total + add }')
	echo "flow: $step done in ${wall} s, ${cpu} s CPU"
done
echo "flow: the whole flow took ${wall_total} s and ${cpu_total} s CPU"

# Time the routed block at each corner alone
for file in 6_final.odb 6_final.spef; do
	[ -s "$results/$file" ] || fail "the flow wrote no $file"
done
reports_args=()
for corner in "${corners[@]}"; do
	liberty=$(setting "${corner^^}_LIB_FILES")
	[ -f "$liberty" ] || fail "no Liberty file $liberty"
	report=$work/slack/$corner.rpt
	if ! LIBERTY=$liberty ODB=$results/6_final.odb SDC=$TONEBIT_ROOT/flow/constraint.sdc SPEF=$results/6_final.spef \
		openroad -no_init -threads 1 -exit "$TONEBIT_ROOT/flow/slack.tcl" >"$report" 2>&1; then
		tail -n 20 "$report" >&2
		fail "static timing at the $corner corner, report in $report"
	fi
	echo "flow: timed the $corner corner ($(basename "$liberty"))"
	reports_args+=(--corner "$corner=$report")
done

# Print the figures
python3 -m tonebit.flow --metrics "$logs/5_2_route.json" --drc "$reports/5_route_drc.rpt" "${reports_args[@]}" \
	|| fail "the flow's reports could not be read"
