#!/bin/bash
# cal_fsm through the stock OpenROAD flow to a routed block, then timed at the
# slow and fast corners with a 5 percent derate: flow/run.sh [work folder]
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${1:-build/flow}")
: "${FLOW_HOME:?stock flow not found}" "${PDK_ROOT:?PDK_ROOT not set}"
for tool in make yosys openroad sta; do
    command -v $tool > /dev/null || { echo "error: $tool is missing" >&2; exit 1; }
done

# timing corners, the same Liberty as flow/config.mk
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
fast=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow's make runs in the work folder, since $FLOW_HOME is read-only and
# OpenROAD drops files in its working folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES="${FLOW_CORES:-2}" SLOW_LIB_FILES="$slow" FAST_LIB_FILES="$fast" \
    finish > "$work/make.log" 2>&1 \
    || { tail -30 "$work/make.log" >&2; echo "error: the flow failed, see $work/make.log" >&2; exit 1; }
results=$work/results/sky130hd/cal_fsm/base
echo "routed cal_fsm in $results"

# one corner loaded at a time
for corner in slow fast; do
    STA_LIBERTY=${!corner} STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; echo "error: sta failed at the $corner corner" >&2; exit 1; }
done
