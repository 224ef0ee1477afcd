#!/bin/sh
# ==============================================================================
# run.sh: OpenROAD flow and final reports of the logic
# ==============================================================================
# usage: flow/run.sh [WORK_HOME] [flow | reports [REPORT_DIR]]
# WORK_HOME defaults to build/flow. 'flow' runs only the flow, and 'reports'
# writes only the final reports of a finished run, into REPORT_DIR.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mode=${2:-all}
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
# The stock flow's Makefile runs its steps in order: it must not take the
# job server of a make that called this script with -j.
orfs="env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -s -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=${NUM_CORES:-2}"

# ------------------------------------------------------------------------------
# Stock flow, from an empty work folder
# ------------------------------------------------------------------------------
if [ "$mode" != reports ]; then
    rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
    OMP_NUM_THREADS=1 $orfs finish > "$work/flow.log" 2>&1 || {
        tail -30 "$work/flow.log" >&2
        echo "run.sh: the flow failed, see $work/flow.log" >&2
        exit 1
    }
fi

[ "$mode" != flow ] || exit 0

# ------------------------------------------------------------------------------
# Final reports, one corner a session
# ------------------------------------------------------------------------------
results=$work/results/ihp-sg13g2/khuren_logic/base
out=${3:-$work}
mkdir -p "$out"
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$($orfs "print-$variable" | sed -n "s/^$variable: //p")
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
    FLOW_SDC=$root/flow/khuren_logic.sdc FLOW_REPORT=$out/final_$corner.rpt \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" \
        > "$out/final_$corner.log" 2>&1 || {
        tail -30 "$out/final_$corner.log" >&2
        echo "run.sh: the $corner report failed, see $out/final_$corner.log" >&2
        exit 1
    }
done
