#!/bin/sh
# Trim controller testbench in Icarus, as a signoff command bench
set -e
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_rx_trim_ctrl.vvp" rtl/rx_trim_ctrl.sv tests/logic/tb_rx_trim_ctrl.sv
vvp -n "$out/tb_rx_trim_ctrl.vvp" > "$out/tb_rx_trim_ctrl.log"
cat "$out/tb_rx_trim_ctrl.log"

# Print the failures as a figure, and fail when the summary line is missing
summary=$(tail -n 1 "$out/tb_rx_trim_ctrl.log")
case "$summary" in
    *" passed, "*" failed") ;;
    *) echo "run_tb: no summary line at the end of the log"; exit 1 ;;
esac
failed=$(echo "$summary" | sed 's/.* passed, \([0-9]*\) failed/\1/')
echo "failures = $failed"
