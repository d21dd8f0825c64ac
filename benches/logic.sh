#!/usr/bin/env bash
# phase generator bench in icarus; run from the project root
set -euo pipefail

root=$(pwd)
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool not found" >&2; exit 2; }
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/tb_rubis_phase.vvp" \
  "$root/rtl/rubis_phase.sv" "$root/tests/logic/tb_rubis_phase.sv" \
  || { echo "logic: compile failed" >&2; exit 3; }

vvp -n "$work/tb_rubis_phase.vvp" > "$work/tb_rubis_phase.log" \
  || { cat "$work/tb_rubis_phase.log"; echo "logic: simulation failed" >&2; exit 4; }

grep -E '^(FAIL|random run:|[0-9]+ passed)' "$work/tb_rubis_phase.log" || true

failures=$(grep -E '^failures = [0-9]+$' "$work/tb_rubis_phase.log" | tail -n 1 || true)
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$work/tb_rubis_phase.log" | tail -n 1 || true)
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
  echo "logic: result lines missing" >&2
  exit 5
fi
echo "$failures"
echo "$unknowns"
