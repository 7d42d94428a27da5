#!/bin/sh
# bh_seq through the stock OpenROAD flow

set -eu

root=$(pwd)
work="$root/build/flow"
results="$work/results/sky130hd/bh_seq/base"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
started=$(date +%s)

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
echo "flow: the stock flow took $(( $(date +%s) - started )) s"

# Read the routed design at the three corners
echo "flow: reading slack, antennas and cells from $results/6_final.odb"
if ! RESULTS="$results" SLOW_LIB="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
        COLD_LIB="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
        FAST_LIB="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
        openroad -no_init -no_splash -exit "$root/flow/check.tcl" >"$work/check.log" 2>&1; then
    tail -n 30 "$work/check.log"
    echo "flow: the readback failed" >&2
    exit 1
fi

# Run the logic bench on the routed netlist, writing the activity of its CONVERT stretch
# Every pin of the netlist then carries its own activity, where a dump of the RTL would
# leave the resizer's cells to OpenSTA's guess. The kit's flip-flops get a unit delay,
# because with none a register at the end of a longer clock tree samples its neighbour's
# new value.
echo "flow: logic bench on the routed netlist, activity in $work/convert.vcd"
iverilog -g2012 -o "$work/bh_seq_bench.vvp" "$results/6_final.v" tests/bh_seq_rows.sv \
    tests/bh_seq_bench.sv -DFUNCTIONAL "-DUNIT_DELAY=#1" "$kit/primitives.v" \
    "$kit/sky130_fd_sc_hd.v"
vvp -n "$work/bh_seq_bench.vvp" "+vcd=$work/convert.vcd" >"$work/activity.log"

# Report the routed design's power at tt from that activity
echo "flow: power at tt from the bench's activity"
if ! RESULTS="$results" TYPICAL_LIB="$lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
        ACTIVITY="$work/convert.vcd" \
        openroad -no_init -no_splash -exit "$root/flow/power.tcl" >"$work/power.log" 2>&1; then
    tail -n 30 "$work/power.log"
    echo "flow: the power report failed" >&2
    exit 1
fi

echo "flow: wall time $(( $(date +%s) - started )) s"
python3 -m bolsterhold.flow_report "$work"
