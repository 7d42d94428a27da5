#!/bin/sh
# bh_seq through the stock OpenROAD flow

set -eu

root=$(pwd)
work="$root/build/flow"
results="$work/results/sky130hd/bh_seq/base"

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the final database
echo "flow: OpenROAD-flow-scripts in $FLOW_HOME, log in $work/flow.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: the stock flow failed" >&2
    exit 1
fi

# Read the routed design at both corners
echo "flow: reading slack and antennas from $results/6_final.odb"
if ! RESULTS="$results" SLOW_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
        FAST_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
        openroad -no_init -no_splash -exit "$root/flow/check.tcl" >"$work/check.log" 2>&1; then
    tail -n 30 "$work/check.log"
    echo "flow: the readback failed" >&2
    exit 1
fi

python3 -m bolsterhold.flow_report "$work"
