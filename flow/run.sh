#!/bin/sh
# Trim controller through the stock OpenROAD flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}
stage=sky130hd/rx_trim_ctrl/base

# Clear what an earlier run left
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# Run every step to the final report. Yosys's abc hangs under a long TMPDIR.
echo "flow: running ORFS in $out, log in $out/flow.log"
status=0
TMPDIR=/tmp make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    finish > "$out/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$out/flow.log"
    echo "flow: ORFS make failed with exit status $status"
    exit 1
fi
echo "flow: ORFS finished"

# Read the figures from the flow's own reports
python3 "$root/scripts/flow_report.py" \
    --route-metrics "$out/logs/$stage/5_2_route.json" \
    --final-report "$out/reports/$stage/6_finish.rpt" \
    --final-sdc "$out/results/$stage/6_1_fill.sdc"
