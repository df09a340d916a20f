#!/usr/bin/env bash
# Controller through the stock OpenROAD flow

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl/flow}
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
kit_libs=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/fresma_ctrl/base
logs=$work/logs/sky130hd/fresma_ctrl/base
reports=$work/reports/sky130hd/fresma_ctrl/base

# Start from an empty work area
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# Run the flow to the final layout
echo "ctrl_flow: running the flow, log in $work/flow.log"
start=$SECONDS
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "ctrl_flow: the flow failed" >&2
    exit 1
fi
echo "ctrl_flow: flow done in $((SECONDS - start)) s"

# Check that every result and report is there
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v" "$results/6_final.def" \
        "$results/6_final.gds" "$logs/5_2_route.json" "$reports/5_route_drc.rpt"; do
    if [ ! -e "$file" ]; then
        echo "ctrl_flow: $file is missing" >&2
        exit 1
    fi
done

# Count routing violations, from the metric and the report
route_metric=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json")
route_report=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
route=$(( route_metric > route_report ? route_metric : route_report ))
echo "ctrl_flow: $route routing violations"

# Time both corners with the derates of the constraints
echo "ctrl_flow: timing, log in $work/timing.log"
CTRL_RESULTS=$results CTRL_SDC=$root/flow/fresma_ctrl.sdc \
    CTRL_SLOW_LIB=$kit_libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
    CTRL_FAST_LIB=$kit_libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_init -no_splash "$root/flow/ctrl_timing.tcl" > "$work/timing.log" 2>&1 || {
    tail -n 20 "$work/timing.log" >&2
    echo "ctrl_flow: the timing session failed" >&2
    exit 1
}

# Take the worst of both corners
figures=$(python3 - "$work/timing.log" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
found = {(check, corner): float(value) for check, corner, value in re.findall(r"(?m)^worst (setup|hold) (slow|fast) (\S+)$", text)}
antenna = re.findall(r"(?m)^antenna nets (\d+)$", text)
if len(found) != 4 or len(antenna) != 1:
    sys.exit("ctrl_flow: the timing log lacks a slack or the antenna count")
if any(abs(value) > 1e6 for value in found.values()):
    sys.exit("ctrl_flow: a corner has no constrained path")
for (check, corner), value in sorted(found.items()):
    print(f"ctrl_flow: {check} slack {value:.3f} ns at the {corner} corner", file=sys.stderr)
setup = min(found["setup", corner] for corner in ("slow", "fast"))
hold = min(found["hold", corner] for corner in ("slow", "fast"))
print(f"{setup:.3f} {hold:.3f} {antenna[0]}")
PY
)
read -r setup hold antenna <<< "$figures"
echo "ctrl_flow: $antenna antenna violations"

echo "violations = $((route + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
