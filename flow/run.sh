#!/usr/bin/env bash
# Trim logic through the stock ORFS flow, then figures from the routed block
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export COQLO_ROOT=$root

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

export RESULTS="$work/results/sky130hd/coqlo_trim/base"
export REPORTS="$work/reports/sky130hd/coqlo_trim/base"
openroad -no_init -exit "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 \
  || { tail -n 30 "$work/figures.log" >&2; echo "flow: the timing run failed" >&2; exit 1; }

grep -E '^[a-z_]+ = -?[0-9.]+$' "$work/figures.log"
