#!/bin/sh
# Trim controller around the model, and the reset test, as a signoff command bench
out="${SIGNOFF_DIR:-build/logic_model}"
rtl="rtl/rx_trim_ctrl.sv"
model="model/rhotik_rx.sv"
bench="tests/logic/tb_trim_model.sv"
reset_bench="tests/logic/tb_trim_reset.sv"

# Model parameters at each corner, one run each in both simulators (arguments replace the list)
params="model/params/tt.txt model/params/ss_hot.txt model/params/ss_cold.txt model/params/ff_cold.txt"
if [ $# -gt 0 ]; then
    params="$*"
fi

stop() {
    echo "run_logic: $*"
    exit 1
}

# Read the count from a log's summary line, or stop when the run did not end cleanly
# (arguments: log, exit status, summary pattern, sed expression giving the count)
count_from() {
    log=$1
    status=$2
    pattern=$3
    expression=$4
    if grep -q -E 'FATAL|%Fatal|%Error' "$log"; then
        grep -E 'FATAL|%Fatal|%Error' "$log" | head -5
        stop "$log stopped with a fatal error"
    fi
    [ "$status" -eq 0 ] || stop "$log: the simulator exited with status $status"
    summary=$(grep -E "$pattern" "$log" | tail -n 1)
    [ -n "$summary" ] || stop "$log has no summary line"
    number=$(echo "$summary" | sed -n -E "$expression")
    case "$number" in
        ''|*[!0-9]*) stop "$log: unreadable summary line: $summary" ;;
    esac
    echo "$number"
}

model_summary='^tb_trim_model: [0-9]+ checks, [0-9]+ failures$'
model_count='s/^tb_trim_model: [0-9]+ checks, ([0-9]+) failures$/\1/p'

# Run one simulator's model bench with every parameter file and add up its failures
# (arguments: simulator name, then the command that runs the bench)
run_params() {
    simulator=$1
    shift
    for file in $params; do
        name=$(basename "$file" .txt)
        log="$out/${simulator}_$name.log"
        "$@" "+rhotik_params=$file" > "$log" 2>&1
        failed=$(count_from "$log" $? "$model_summary" "$model_count") || { echo "$failed"; exit 1; }
        grep '^FAIL' "$log" | head -n 20
        echo "$simulator $name: $(grep -E "$model_summary" "$log" | sed 's/^tb_trim_model: //')"
        total=$((total + failed))
    done
}

mkdir -p "$out" || stop "cannot make $out"
for file in $params; do
    [ -f "$file" ] || stop "no parameter file $file"
done
total=0

# Build and run the model bench in Icarus
echo "icarus: building the model bench"
iverilog -g2012 -Wall -o "$out/tb_trim_model.vvp" "$rtl" "$model" "$bench" \
    > "$out/icarus_build.log" 2>&1 || { cat "$out/icarus_build.log"; stop "Icarus build failed"; }
run_params icarus vvp -n "$out/tb_trim_model.vvp"

# Move the decision to 5 ns after the code change: the bench must see wrong bits
first=$(echo $params | cut -d ' ' -f 1)
log="$out/icarus_early_decision.log"
vvp -n "$out/tb_trim_model.vvp" "+rhotik_params=$first" +decision_ns=5 > "$log" 2>&1
early=$(count_from "$log" $? "$model_summary" "$model_count") || { echo "$early"; exit 1; }
[ "$early" -gt 0 ] || stop "a decision 5 ns after the code change gave no failure, so the bench does not see settling"
echo "icarus early decision at 5 ns: $early failures, as it must"

# Build and run the same bench in Verilator, out of the source tree
echo "verilator: building the model bench"
rm -rf "$out/verilator"
verilator --binary --timing -j 2 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    --Mdir "$out/verilator" -o tb_trim_model --top-module tb_trim_model \
    "$rtl" "$model" "$bench" > "$out/verilator_build.log" 2>&1 \
    || { tail -n 30 "$out/verilator_build.log"; stop "Verilator build failed"; }
[ -x "$out/verilator/tb_trim_model" ] || stop "Verilator built no executable"
run_params verilator "$out/verilator/tb_trim_model"

# Reset test in Icarus
echo "icarus: reset test"
iverilog -g2012 -Wall -o "$out/tb_trim_reset.vvp" "$rtl" "$reset_bench" \
    > "$out/reset_build.log" 2>&1 || { cat "$out/reset_build.log"; stop "Icarus build of the reset test failed"; }
log="$out/reset.log"
vvp -n "$out/tb_trim_reset.vvp" > "$log" 2>&1
unknowns=$(count_from "$log" $? '^tb_trim_reset: [0-9]+ samples, [0-9]+ unknown output bits$' \
    's/^tb_trim_reset: [0-9]+ samples, ([0-9]+) unknown output bits$/\1/p') || { echo "$unknowns"; exit 1; }
grep '^unknown' "$log"
echo "reset test: $(grep '^tb_trim_reset: ' "$log" | sed 's/^tb_trim_reset: //')"

echo "failures = $total"
echo "reset_unknowns = $unknowns"
