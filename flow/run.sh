#!/bin/bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${SIGNOFF_DIR:-$root/build}/flow
results=$work/results/sky130hd/scan_sequencer/base
logs=$work/logs/sky130hd/scan_sequencer/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "the flow stopped, see $work/flow.log" >&2
    exit 1
fi

# route violations from the detailed router's own metrics
violations=$(tclsh "$here/metric.tcl" "$logs/5_2_route.json" detailedroute__route__drc_errors)
echo "route_violations = $violations"

# one corner loaded at a time
sta() {
    local name=$1 lib=$2
    TIMING_LIB=$lib RESULTS=$results SDC=$here/constraint.sdc \
        openroad -no_init -threads 2 -exit "$here/sta.tcl" > "$work/sta_$name.log" 2>&1
    grep -q "^setup_slack_ns " "$work/sta_$name.log"
}

sta slow "$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib"
sta fast "$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"
sta fast_hot "$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib"

figure() {
    local log=$work/sta_$1.log key=$2 value
    value=$(awk -v key="$key" '$1 == key { print $2 }' "$log")
    if ! [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "no $key in $log" >&2
        exit 1
    fi
    echo "$value"
}

for corner in slow fast; do
    setup=$(figure $corner setup_slack_ns)
    hold=$(figure $corner hold_slack_ns)
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
done

# power at the default activity of OpenSTA, 50 MHz clock
for corner in slow fast fast_hot; do
    power=$(figure $corner power_w)
    leakage=$(figure $corner leakage_w)
    awk -v corner=$corner -v power="$power" -v leakage="$leakage" \
        'BEGIN { printf "power_%s_mw = %.4g\nleakage_%s_nw = %.4g\n", corner, power * 1e3, corner, leakage * 1e9 }'
done
