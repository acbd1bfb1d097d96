#!/bin/sh
# Logic through the ORFS flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${FLOW_CORES:-2}

# Check the tools
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
for tool in yosys openroad klayout; do
    command -v $tool > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# Start from an empty folder
echo "flow: building in $work with $cores threads" >&2
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to the final GDS
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" DUFFEL_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1 || {
    echo "flow: ORFS stopped, last lines of $work/flow.log:" >&2
    tail -20 "$work/flow.log" >&2
    exit 1
}
echo "flow: done, reports in $work/reports/asap7/duffel_clock_logic/base" >&2
