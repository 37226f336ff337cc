#!/bin/bash
# ------------------------------------------------------------------
# logic_bench.sh  calibration logic testbench in Icarus
# ------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
log=$out/cal_sar_tb.log

# build and run
iverilog -g2012 -Wall -s cal_sar_tb -o "$out/cal_sar_tb.vvp" rtl/cal_sar.sv tb/cal_sar_tb.sv || exit 1
vvp -n "$out/cal_sar_tb.vvp" > "$log" 2>&1
status=$?
cat "$log"

# A run that stops early prints no figures, so it must fail here.
if [ $status -ne 0 ]; then
    echo "vvp stopped with status $status" >&2
    exit 1
fi
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "no $figure figure in $log" >&2
        exit 1
    fi
done
