#!/bin/bash
# ------------------------------------------------------------------
# flow.sh  calibration logic through the stock OpenROAD flow
# ------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
root=$(pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi

out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)
log=$out/flow.log

# A run left in the folder would make the flow skip its steps.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# stock flow, one core
start=$(date +%s)
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$out" \
    NUM_CORES=1 \
    finish > "$log" 2>&1
status=$?
echo "flow took $(( $(date +%s) - start )) s, status $status" >> "$log"

if [ $status -ne 0 ]; then
    echo "the flow stopped with status $status, see $log" >&2
    exit 1
fi

# figures
python3 scripts/flow_figures.py "$out"
