#!/usr/bin/env bash
# Stock flow for sense_cal
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${FLOW_CORES:-2}
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

if [[ ! -f $flow_home/Makefile ]]; then
    echo "flow: no OpenROAD-flow-scripts at $flow_home" >&2
    exit 1
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# Run from synthesis to the final report
# Point TMPDIR at /tmp, where Yosys makes the scratch folders of ABC.
export TMPDIR=/tmp
echo "flow: sense_cal on sky130hd in $work with $cores cores"
start=$(date +%s)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time the routed block at both corners
# The flow's run target pipes OpenROAD through tee and so loses its status, which is why the figure
# lines are checked instead.
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_figures > "$work/report.log" 2>&1 || true
grep '^flow: ' "$work/report.log" || true
if ! grep -Eq '^hold_slack_ns = ' "$work/report.log"; then
    tail -n 20 "$work/report.log"
    echo "flow: the timing report failed, see $work/report.log" >&2
    exit 1
fi
grep -E '^(violations|setup_slack_ns|hold_slack_ns) = ' "$work/report.log"
