#!/bin/bash
# ============================================================================
# run_flow.sh    controller through ORFS, then timed at each corner
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$run"
run=$(cd "$run" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2

# ---------------------------------------------------------------- stock flow
# Every output of the flow stays in the run folder. A rerun there starts
# afresh, since make would otherwise keep steps older than a changed RTL_DIR.
rm -rf "$run"/{results,logs,reports,objects} "$run"/timing_*
export RESULTS_DIR=$run/results
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" \
    WORK_HOME="$run" RESULTS_DIR="$RESULTS_DIR" LOG_DIR="$run/logs" \
    REPORTS_DIR="$run/reports" OBJECTS_DIR="$run/objects" finish \
    > "$run/flow.log" 2>&1 || { tail -40 "$run/flow.log"; exit 1; }

# ---------------------------------------------------------------- corners
export CONTROLLER_SDC=$root/flow/sensor_controller.sdc
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER=$corner CORNER_LIB=$lib CORNER_REPORT=$run/timing_$corner.rpt \
        openroad -exit -no_init -threads 1 "$root/flow/corner_timing.tcl" \
        > "$run/timing_$corner.log" 2>&1 || { tail -40 "$run/timing_$corner.log"; exit 1; }
done
