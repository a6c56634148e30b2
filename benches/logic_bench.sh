#!/usr/bin/env bash
# Run one logic testbench in Icarus: logic_bench.sh TOP FIGURE...
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 TOP FIGURE..." >&2
    exit 2
fi
top=$1
shift
out=${SIGNOFF_DIR:-build/$top}
mkdir -p "$out"

iverilog -g2012 -s "$top" -o "$out/$top.vvp" \
    "benches/$top.sv" rtl/grus_wake_ctrl.sv rtl/refresh_seq.sv rtl/trim_search.sv \
    rtl/grus_wake_model.sv
vvp -n "$out/$top.vvp" | tee "$out/$top.log"

# Each figure must be printed exactly once, as a whole number
for figure in "$@"; do
    count=$(grep -cE "^$figure = [0-9]+$" "$out/$top.log" || true)
    if [ "$count" != 1 ]; then
        echo "$top: figure $figure printed $count times" >&2
        exit 1
    fi
done
