#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
reports=$work/reports/asap7/rx_core/base

# one flow at a time in build/flow: CI starts it ahead of the tests, and the flow bench then waits
# here and finds the stock flow's steps done
mkdir -p "$work"
exec 9>"$work/.lock"
flock 9

cores=$(nproc)
if [ "$cores" -gt 3 ]; then
    cores=3
fi
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

results=$work/results/asap7/rx_core/base
summary=$work/activity/summary.txt

# true when $1 exists and no later argument is newer, so a second call after CI's own run of the
# flow redoes neither the activity nor the reports
current() {
    target=$1
    shift
    [ -e "$target" ] && [ -z "$(find "$@" -newer "$target" -print -quit)" ]
}

# stock flow, then the activity of a gate-level run of its netlist for the power report
orfs
if ! current "$summary" "$results/6_final.v" "$root/rtl" "$root/model" "$root/geoflash" \
        "$root/flow/activity.py" "$root/flow/activity_dump.sv" "$root/tests/cases/model_tt.params"; then
    python3 "$root/flow/activity.py" --netlist "$results/6_final.v" "$work/activity"
fi

# the flow's run target pipes through tee, so a report counts only with its closing line
for corner in slow fast typical; do
    case $corner in
        typical) report=$reports/power_typical.rpt ;;
        *) report=$reports/timing_$corner.rpt ;;
    esac
    if grep -q "rx_core report complete" "$report" 2>/dev/null && current "$report" "$results/6_final.odb" \
            "$results/6_final.spef" "$root/flow/corner.tcl" "$root/flow/half_period.tcl" "$root/flow/rx_core.sdc" \
            "$summary"; then
        continue
    fi
    rm -f "$report"
    REPORT_CORNER=$corner REPORT_FILE=$report ACTIVITY_VCD=$work/activity/activity.vcd \
        orfs run RUN_SCRIPT="$root/flow/corner.tcl" RUN_LOG_NAME_STEM="7_$corner"
    if ! grep -q "rx_core report complete" "$report" 2>/dev/null; then
        echo "flow: the $corner report of the routed design did not complete" >&2
        exit 1
    fi
done
