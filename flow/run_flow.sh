#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
case "$work/" in
    "$FLOW_HOME"/*) echo "the work folder must lie outside $FLOW_HOME" >&2; exit 2 ;;
esac

# STOCK FLOW
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        FLOW_HOME="$FLOW_HOME" PDK_ROOT="$PDK_ROOT" "$@"
}
flow > "$work/flow.log" 2>&1
flow drc > "$work/drc.log" 2>&1

# SLACK AT EACH CORNER
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RESULTS_DIR=$work/results/sky130hd/malor_range_ctrl/base \
SLOW_LIB=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib \
FAST_LIB=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1
