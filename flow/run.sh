#!/usr/bin/env bash
# himtherm digital flow and its checks
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the tools
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
test -f "$FLOW_HOME/Makefile" || fail "no flow Makefile under FLOW_HOME"
for tool in make openroad yosys; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# Resolve the sources from the project's root
sources=()
for file in ${FLOW_SOURCES:-rtl/himtherm_digital.sv rtl/himtherm_controller.sv rtl/himtherm_backend.sv}; do
  case $file in
    /*) ;;
    *) file=$root/$file ;;
  esac
  test -f "$file" || fail "source $file is missing"
  sources+=("$file")
done
export FLOW_SOURCES="${sources[*]}"

# Start from an empty run
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/checks
mkdir -p "$work/checks"

flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! flow_make "$stage" > "$work/checks/$stage.log" 2>&1; then
    tail -n 40 "$work/checks/$stage.log" >&2
    fail "stage $stage failed (log in $work/checks/$stage.log)"
  fi
done

results=$work/results/ihp-sg13g2/himtherm_digital/base
reports=$work/reports/ihp-sg13g2/himtherm_digital/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
for file in 6_final.odb 6_final.spef; do
  test -s "$results/$file" || fail "the flow wrote no $file"
done

# Time each corner alone
declare -A libraries=(
  [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
declare -A slacks
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  report=$work/checks/timing_$corner.rpt
  FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_LIBERTY=${libraries[$corner]} \
    HIMTHERM_SDC=$root/flow/constraint.sdc FLOW_REPORT=$report \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/checks/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/checks/timing_$corner.log" >&2; fail "timing at $corner failed"; }
  test -f "$report" || fail "no timing report at $corner"
  setup=$(sed -n 's/^worst_setup_ns \([-0-9.e+]*\)$/\1/p' "$report")
  hold=$(sed -n 's/^worst_hold_ns \([-0-9.e+]*\)$/\1/p' "$report")
  [[ -n $setup && -n $hold ]] || fail "unparsed slack in $report"
  echo "flow: $corner setup slack $setup ns, hold slack $hold ns"
  slacks[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.3f", (a < b) ? a : b }')
done

# Count the routing violations of the final detailed route
# The report lists one "violation type" entry for each marker. The router's last summary in its
# log must agree, so that a change of the report's format cannot read as zero.
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/ihp-sg13g2/himtherm_digital/base/5_2_route.log
test -f "$drc_report" || fail "no detailed-route DRC report"
test -f "$route_log" || fail "no detailed-route log"
routing=$(grep -c '^ *violation type' "$drc_report" || true)
summary=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[[ -n $summary ]] || fail "unparsed violation count in $route_log"
[[ $summary == "$routing" ]] || fail "the DRC report lists $routing violations, the router's log $summary"

# Check antennas, placement and routing on the final layout
echo "flow: checks of the final layout"
checks=$work/checks/final.rpt
FLOW_ODB=$results/6_final.odb FLOW_REPORT=$checks FLOW_ANTENNA_REPORT=$work/checks/antenna.rpt \
  openroad -no_init -no_splash -exit "$root/flow/checks.tcl" > "$work/checks/final.log" 2>&1 \
  || { tail -n 20 "$work/checks/final.log" >&2; fail "final checks failed"; }
test -f "$checks" || fail "no report of the final checks"
count() {
  local value
  value=$(sed -n "s/^$1 \([0-9]*\)$/\1/p" "$checks")
  [[ -n $value ]] || fail "unparsed $1 in $checks"
  echo "$value"
}
antenna=$(count antenna_violations)
unplaced=$(count unplaced_instances)
unrouted=$(count unrouted_nets)
echo "flow: $routing routing, $antenna antenna, $unplaced unplaced, $unrouted unrouted"

# Print the figures and the CPU time
echo "violations = $((routing + antenna + unplaced + unrouted))"
echo "slack_slow_ns = ${slacks[slow]}"
echo "slack_fast_ns = ${slacks[fast]}"
times > "$work/checks/times.txt"
read -r user system < <(tail -n 1 "$work/checks/times.txt")
echo "flow: CPU time of the tools $user user, $system system"
