#!/usr/bin/env bash
# runs the stock OpenROAD flow on tgc_seq for sky130hd into a work folder (default build/flow)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) echo "run.sh: $work is inside the sources; give a folder under build/ or outside" >&2; exit 1 ;;
esac
case "$work/" in
    "$FLOW_HOME"/*) echo "run.sh: $work is inside FLOW_HOME" >&2; exit 1 ;;
esac

mkdir -p "$work"

# every run starts clean, so no stage is taken from an earlier one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
start=$(date +%s)
# the stock flow's stages run one after another: a calling make's flags (jobs, jobserver) stay out
MAKEFLAGS= MFLAGS= make -j 1 -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/tgc_seq/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "run.sh: the flow failed (log in $work/flow.log)" >&2; exit 1; }
echo "flow: done in $(( $(date +%s) - start )) s, reports in $work/reports/sky130hd/tgc_seq/base"
