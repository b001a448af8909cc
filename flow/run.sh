#!/usr/bin/env bash
# Sequencer flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/ihp-sg13g2/sequencer/base
start=$SECONDS

# Drop the flags of a calling make, whose jobserver would run the stock flow's steps in parallel,
# which its rules do not allow
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty work folder
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

# Run the stock flow one stage at a time, then the kit's DRC deck
for stage in synth floorplan place cts route finish drc; do
    echo "* $stage"
    if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$work" NUM_CORES=3 "$stage" >>"$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log"
        echo "flow stage $stage failed, log in $work/flow.log" >&2
        exit 1
    fi
done

# Time the layout at the slow and fast corners
echo "* timing"
SLOW_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
RESULTS=$results SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit -threads 3 "$root/flow/timing.tcl" >"$work/timing.log" 2>&1

echo "* flow took $((SECONDS - start)) s"
cd "$root"
.venv/bin/python -m puctapline.flowreport "$work"
