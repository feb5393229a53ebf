#!/usr/bin/env bash
# usage: flow/run.sh RUN_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:?usage: flow/run.sh RUN_FOLDER}" && cd "$1" && pwd)
# Six threads: the flow is the last bench that signoff starts, and its detailed routing runs
# while most other benches have ended.
cores=${FLOW_CORES:-6}
# Idle worker threads sleep, so that they take no CPU from the benches beside the flow.
export OMP_WAIT_POLICY=PASSIVE

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" YELKA_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores" finish

# SIGN-OFF TIMING
# One session a corner, each with its own Liberty and extraction, as sign-off times it.
results=$work/results/sky130hd/yelka/base
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
mkdir -p "$work/signoff"
for corner in slow fast; do
    case $corner in
        slow) lib=${libs}__ss_100C_1v60.lib rc=max ;;
        fast) lib=${libs}__ff_n40C_1v95.lib rc=min ;;
    esac
    (cd "$root" && CORNER_LIB=$lib CORNER_RULES=$rules.$rc.calibre ODB=$results/6_final.odb \
        SPEF=$work/signoff/$corner.spef SDC=flow/constraints.sdc \
        openroad -no_init -exit -threads "$cores" flow/timing.tcl) > "$work/signoff/$corner.log" 2>&1 \
        || { echo "flow/run.sh: timing at the $corner corner failed, see $work/signoff/$corner.log" >&2; exit 1; }
done
