#!/bin/sh
# synthesis and a first timing estimate of rx_core: ideal clocks, no wires, ports buffered, at slow
# and fast. The routed design has been 30 to 40 % slower than this estimate on the same paths.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow-synth}
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}

rm -rf "$work"
orfs synth
grep -E "Number of cells|sequential elements" "$work/reports/asap7/rx_core/base/synth_stat.txt" | head -3
for corner in slow fast; do
    REPORT_CORNER=$corner RX_CORE_SDC="$root/flow/rx_core.sdc" \
        orfs run RUN_SCRIPT="$root/flow/synth_timing.tcl" RUN_LOG_NAME_STEM="synth_timing_$corner" \
        > "$work/synth_timing_$corner.log" 2>&1
    echo "corner $corner"
    grep -E "^(module|worst slack|tns)" "$work/synth_timing_$corner.log"
done
