#!/usr/bin/env bash
# Stock flow on rx_core
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow/run}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

# check the tools
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "flow: no ORFS flow at $flow_home" >&2; exit 1; }

# Start from an empty run, so that make reuses no earlier result. Everything stays under $out, because
# FLOW_HOME is the installed flow.
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"
echo "flow: rx_core, ihp-sg13g2, results in $out"

# Run each stage on its own, to show progress. Bash's time keyword writes the user and system time of make
# and all its children to the group's stderr, which is kept apart from the flow's log.
TIMEFORMAT="%3U %3S"
for stage in synth floorplan place cts route finish; do
  start=$(date +%s)
  echo "flow: $stage"
  status=0
  { time make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=2 "$stage" >>"$out/flow.log" 2>&1 || status=$?; } 2>"$out/stage_cpu.txt"
  cpu=$(awk 'NF == 2 { printf "%.1f", $1 + $2 }' "$out/stage_cpu.txt")
  test -n "$cpu" || { echo "flow: $stage left no CPU time" >&2; exit 1; }
  if [ "$status" -ne 0 ]; then
    echo "flow: $stage took $cpu CPU s, failed"
    echo "flow: $stage failed, see $out/flow.log" >&2
    exit 1
  fi
  echo "flow: $stage done in $(( $(date +%s) - start )) s, $cpu CPU s"
done
