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

# run each stage on its own, to show progress
for stage in synth floorplan place cts route finish; do
  start=$(date +%s)
  echo "flow: $stage"
  make -C "$flow_home" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=2 "$stage" >>"$out/flow.log" 2>&1 || { echo "flow: $stage failed, see $out/flow.log" >&2; exit 1; }
  echo "flow: $stage done in $(( $(date +%s) - start )) s"
done
