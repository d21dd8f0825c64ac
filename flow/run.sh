#!/usr/bin/env bash
# the logic through the stock ORFS flow, then the final layout's routing rules and timing
# at the slow and fast corners; run from the project's root
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
cores=${NUM_CORES:-$(nproc)}
config=$root/flow/config.mk
fail() { echo "flow: $*" >&2; exit 1; }

[ -f "$config" ] || fail "run from the project's root ($config not found)"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make openroad yosys klayout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

orfs=(make -s -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$config" "WORK_HOME=$out" "NUM_CORES=$cores")
setting() { "${orfs[@]}" "print-$1" | sed -n "s/^$1: *//p"; }
for name in RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES; do
  declare "$name=$(setting $name)"
  [ -n "${!name}" ] || fail "the flow does not set $name"
done

# a fresh run each time, the seed is fixed in config.mk
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/check"
mkdir -p "$out/check"
"${orfs[@]}" finish > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log" >&2; fail "the flow stopped, see $out/flow.log"; }

# a report with text but no violation in the router's format is not read as clean
violations() {
  [ -f "$1" ] || fail "$1 not found"
  local count
  count=$(grep -c '^violation type:' "$1" || true)
  if [ "$count" = 0 ] && grep -q '[^[:space:]]' "$1"; then fail "$1 holds no violation that can be read"; fi
  echo "$count"
}

# the router's own count, which its metric must repeat
routed=$(violations "$REPORTS_DIR/5_route_drc.rpt")
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$LOG_DIR/5_2_route.json") || fail "no routing violation count in $LOG_DIR/5_2_route.json"
[ "$routed" = "$metric" ] || fail "5_route_drc.rpt lists $routed violations, the router's metric $metric"

CHECK_DIR=$out/check RUBIS_SDC=$root/flow/constraint.sdc RESULTS_DIR=$RESULTS_DIR \
SLOW_LIB_FILES=$SLOW_LIB_FILES FAST_LIB_FILES=$FAST_LIB_FILES RCX_RULES=$RCX_RULES \
  openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/check.tcl" > "$out/check/check.log" 2>&1 \
  || { tail -n 20 "$out/check/check.log" >&2; fail "the final check stopped, see $out/check/check.log"; }

final=$(violations "$out/check/final_drc.rpt")
for report in check_setup electrical; do
  [ -f "$out/check/$report.rpt" ] || fail "$report.rpt not written"
  if grep -q '[^[:space:]]' "$out/check/$report.rpt"; then
    cat "$out/check/$report.rpt" >&2
    fail "$report.rpt is not empty"
  fi
done

number='-?[0-9]+\.[0-9]+'
figures=()
for name in setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns; do
  line=$(grep -E "^check: $name = " "$out/check/check.log" || true)
  [[ $line =~ ^check:\ $name\ =\ ($number)$ ]] || fail "no $name in $out/check/check.log"
  # an unconstrained corner reports an infinite slack
  awk -v x="${BASH_REMATCH[1]}" 'BEGIN { exit !(x > -1000 && x < 1000) }' || fail "$name is not finite: $line"
  figures+=("$name = ${BASH_REMATCH[1]}")
done

echo "route_violations = $(( routed > final ? routed : final ))"
printf '%s\n' "${figures[@]}"
