#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$run/orfs"
      FLOW_VARIANT=trim NUM_CORES=1)
results=$run/orfs/results/sky130hd/lovage_trim_search/trim

rm -rf "$run/orfs" "$run/timing"

# stock flow
"${orfs[@]}" finish > "$run/flow.log" 2>&1 || { echo "trim_flow: the flow failed; see $run/flow.log" >&2; exit 1; }

# routed timing, one corner at a time
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$lib" ] || { echo "trim_flow: no $variable in $flow_dir/config.mk" >&2; exit 1; }
    mkdir -p "$run/timing/$corner"
    TRIM_LIB=$lib TRIM_RESULTS=$results TRIM_REPORTS=$run/timing/$corner TRIM_SDC=$flow_dir/constraint.sdc \
        sta -no_init -no_splash -exit "$flow_dir/final_timing.tcl" > "$run/timing/$corner/sta.log" 2>&1 \
        || { echo "trim_flow: sta failed at $corner; see $run/timing/$corner/sta.log" >&2; exit 1; }
done
