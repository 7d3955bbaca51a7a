#!/usr/bin/env bash

set -euo pipefail

root=$PWD
work=$SIGNOFF_DIR/orfs
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
mkdir -p "$work"
start=$SECONDS

setting() {
    "${orfs[@]}" -s "print-$1" | sed -n -e 's/[[:space:]]*$//' -e "s/^$1: //p"
}

# stock flow to the finished layout
# the flow's own lvs target fails on sky130hd as installed, so the run stops before it
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)

# routed netlist against the rtl
# the netlist is resynthesized after yosys, so it is proven equal to the rtl before it is timed
RTL=$root/rtl/almo_counter.sv LIBERTY=$(setting LIB_FILES) NETLIST=$results/6_final.v \
    yosys -q -l "$work/equiv.log" -c "$root/flow/equiv.tcl" > /dev/null 2>&1 || {
    echo "the routed netlist is not proven equal to the rtl, see $work/equiv.log" >&2
    exit 1
}

# router violations
violations=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
if [ -z "$violations" ]; then
    echo "no violation count in $logs/5_2_route.log" >&2
    exit 1
fi
echo "violations = $violations"

# slack one corner at a time
for corner in slow fast; do
    LIBERTY=$(setting "${corner^^}_LIB_FILES") RESULTS=$results SDC=$root/flow/counter.sdc \
        sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 || {
        echo "sta failed at the $corner corner, see $work/slack_$corner.log" >&2
        exit 1
    }
    setup=$(sed -n 's/^setup_slack = //p' "$work/slack_$corner.log")
    hold=$(sed -n 's/^hold_slack = //p' "$work/slack_$corner.log")
    worst=$(awk -v setup="$setup" -v hold="$hold" 'BEGIN {
        if (setup !~ /^-?[0-9.]+$/ || hold !~ /^-?[0-9.]+$/ || setup + 0 > 1e6 || hold + 0 > 1e6) exit 1
        printf "%.4f\n", (setup < hold) ? setup : hold }') || {
        echo "no finite setup and hold slack at the $corner corner, see $work/slack_$corner.log" >&2
        exit 1
    }
    echo "slack_${corner}_ns = $worst"
done

echo "flow wall time $((SECONDS - start)) s" >&2
