#!/usr/bin/env bash
# Controller testbenches in Icarus

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl/sim}
mkdir -p "$work"

# Read one figure, exactly once, from a log
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s\n' "$lines" | grep -c .)" != 1 ]; then
        echo "ctrl_sim: $log holds no single '$name = N' line" >&2
        exit 1
    fi
    echo "${lines##* = }"
}

# Compile and run each bench
for bench in fresma_ctrl_tb fresma_ctrl_reset_tb; do
    echo "ctrl_sim: compiling $bench"
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" -s "$bench" \
        "$root/rtl/$bench.sv" "$root/rtl/fresma_ctrl.sv"
    echo "ctrl_sim: running $bench, log in $work/$bench.log"
    vvp -n "$work/$bench.vvp" > "$work/$bench.log"
    if ! grep -q "^end of controller" "$work/$bench.log"; then
        echo "ctrl_sim: $bench stopped before its end" >&2
        exit 1
    fi
    grep -E "^(controller|coverage|mismatch|unknown output|only|after)" "$work/$bench.log" | sed "s/ = / /g" || true
done

# Sum the mismatches of both benches
main_failures=$(figure failures "$work/fresma_ctrl_tb.log")
reset_failures=$(figure failures "$work/fresma_ctrl_reset_tb.log")
unknown=$(figure unknown_outputs "$work/fresma_ctrl_reset_tb.log")

echo "failures = $((main_failures + reset_failures))"
echo "unknown_outputs = $unknown"
