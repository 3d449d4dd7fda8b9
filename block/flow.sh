#!/usr/bin/env bash
# Run the latch array through OpenROAD-flow-scripts
# Usage: block/flow.sh WORK_FOLDER CORES
# The whole log goes to WORK_FOLDER/flow.log, and each stage is printed as it starts.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$1
cores=$2

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "block: FLOW_HOME must point at OpenROAD-flow-scripts' flow folder" >&2
    exit 1
fi

# start from a clean run folder, because the flow does not see a change in the hook scripts
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/block/config.mk" UGM_ROOT="$root" NUM_CORES="$cores" 2>&1 \
    | tee flow.log | grep --line-buffered -E '^Running [a-z_]+\.tcl, stage|^(floorplan|pdn_check|dont_touch|vvss_rule): ' \
    | sed -u 's/^/block: /'
echo "block: flow took $(( $(date +%s) - start )) s on $cores cores, log in $work/flow.log"
