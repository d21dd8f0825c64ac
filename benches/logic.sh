#!/usr/bin/env bash
# phase generator and self-test benches in icarus; run from the project root
set -euo pipefail

root=$(pwd)
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool not found" >&2; exit 2; }
done
# the kit's verilog models, for the clock gate that the RTL instantiates
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
  [ -f "$file" ] || { echo "logic: $file not found" >&2; exit 2; }
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# bench name, then its sources
run_bench() {
  local name=$1
  shift
  iverilog -g2012 -s "$name" -o "$work/$name.vvp" "$@" "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" \
    "$root/tests/logic/$name.sv" 2> "$work/$name.compile.log" \
    || { grep -v ' sorry: ' "$work/$name.compile.log" >&2; echo "logic: $name: compile failed" >&2; exit 3; }
  vvp -n "$work/$name.vvp" > "$work/$name.log" \
    || { cat "$work/$name.log"; echo "logic: $name: simulation failed" >&2; exit 4; }
  grep -E '^(FAIL|random run:|[0-9]+ passed)|: test_pass = ' "$work/$name.log" | sed "s/^/$name: /" || true
}

run_bench tb_rubis_phase "$root/rtl/rubis_phase.sv"
run_bench tb_rubis_selftest "$root/rtl/rubis_phase.sv" "$root/rtl/rubis_selftest.sv" "$root/rtl/rubis_logic.sv"

# each bench must print both result lines, or the sum is not a result
failures=0
unknowns=0
for name in tb_rubis_phase tb_rubis_selftest; do
  bench_failures=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' "$work/$name.log" | tail -n 1)
  bench_unknowns=$(sed -n -E 's/^reset_unknowns = ([0-9]+)$/\1/p' "$work/$name.log" | tail -n 1)
  if [ -z "$bench_failures" ] || [ -z "$bench_unknowns" ]; then
    echo "logic: $name: result lines missing" >&2
    exit 5
  fi
  failures=$((failures + bench_failures))
  unknowns=$((unknowns + bench_unknowns))
done
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
