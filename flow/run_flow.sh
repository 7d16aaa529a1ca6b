#!/bin/sh
# Gulf trim search through the stock flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/trim_flow}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Start from nothing, so that no metric of an earlier run is read
for stage in logs results reports objects; do
    rm -rf "$work/$stage/ihp-sg13g2/gulf_trim"
done

# Run every step up to the final report, two threads at most
echo "trim_flow: stock flow for gulf_trim in $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    "$work/logs/ihp-sg13g2/gulf_trim/base/6_report.log"
echo "trim_flow: reports in $work/reports/ihp-sg13g2/gulf_trim/base"
