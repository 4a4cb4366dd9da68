#!/usr/bin/env bash
# Tacmir logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

# Start from an empty folder, so that no stage is taken from an earlier run
rm -rf "$work"
mkdir -p "$work"

# Keep KLayout's and Yosys's own state here too, since both otherwise write into HOME
export KLAYOUT_HOME=$work/klayout XDG_STATE_HOME=$work/state

# Route the logic
echo "flow: tacmir_logic through ORFS on sky130hd, outputs in build/flow"
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; echo "flow: the stock flow failed, see build/flow/flow.log"; exit 1; }
echo "flow: routed"

# Time each Liberty corner alone and take power at typical
results=$work/results/sky130hd/tacmir_logic/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work/figures"
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
    name=${corner%%:*}
    echo "flow: reading the routed database at $name (${corner#*:})"
    FLOW_RESULTS="$results" FLOW_LIBERTY="$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib" \
        FLOW_CORNER="$name" FLOW_REPORT="$work/figures/$name.rpt" \
        openroad -no_init -no_splash -exit flow/figures.tcl > "$work/figures/$name.log" 2>&1 \
        || { tail -n 20 "$work/figures/$name.log"; echo "flow: reading the $name corner failed"; exit 1; }
done
echo "flow: figures in build/flow/figures"
