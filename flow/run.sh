#!/bin/sh
# Logic through the ORFS flow
# flow/run.sh [WORK [TARGET]]: TARGET finish (the default) runs to the final GDS, grt stops
# after global route.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
target=${2:-finish}
# Threads before and in detailed routing
# Four threads cost a third more CPU than two in the steps up to global route and saved little
# wall time; detailed routing ran at 3.5 times its wall time in CPU on four. Fewer threads in
# detailed routing save no CPU: on 5ec56b7 (bench flow, corner tt, a loaded machine) its first
# pass took 7.3 CPU minutes on one thread and on two, and the whole step 23.3 and 21.2, with the
# same violations at every pass and the same slack. nproc counts the threads that OMP_NUM_THREADS
# allows, and signoff runs its benches with it at 1, so under the bench detailed routing runs on
# one thread: the same CPU, in twice the wall time.
threads=${FLOW_THREADS:-2}
cores=$(nproc)
route_threads=${FLOW_ROUTE_THREADS:-$(( cores < 4 ? cores : 4 ))}

fail() {
    echo "flow: $1" >&2
    exit 1
}

# Check the target
case $target in
    finish|grt) ;;
    *) fail "unknown target $target (finish or grt)" ;;
esac

# Find the stock flow
# CI runs with an empty HOME and only the system folders on PATH, where FLOW_HOME is unset.
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/asap7" ] ||
    fail "no ORFS flow with the asap7 platform in $FLOW_HOME (set FLOW_HOME to its flow folder)"
export FLOW_HOME

# Check the tools
# The stock flow times each step with GNU time, and the benches read its lines.
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool not found on PATH"
done
env time -f %U true > /dev/null 2>&1 || fail "GNU time not found on PATH"

# Start from an empty folder
# The stock flow runs in its own folder, so the work folder is made absolute.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
echo "flow: building to $target in $work with $threads threads, $route_threads in routing" >&2

# Run one part of the stock flow
run_flow() {
    make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" DUFFEL_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="$1" \
        "$2" >> "$work/flow.log" 2>&1 || {
        echo "flow: ORFS stopped in $2, last lines of $work/flow.log:" >&2
        tail -20 "$work/flow.log" >&2
        exit 1
    }
}

# Run to global route, then route and finish
run_flow "$threads" grt
if [ "$target" = finish ]; then
    run_flow "$route_threads" route
    run_flow "$threads" finish
fi
echo "flow: done, reports in $work/reports/asap7/duffel_clock_logic/base" >&2
