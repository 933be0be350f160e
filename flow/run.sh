#!/usr/bin/env bash
# Decimator through the stock flow

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
config=$root/flow/config.mk
cores=3

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Show the end of a log and stop
fail_log() {
    tail -n 30 "$2" >&2
    fail "$1, see $2"
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
command -v openroad > /dev/null || fail "openroad not found"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=$cores)

# Read one variable of the flow
variable() {
    "${orfs[@]}" --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}

# Start from empty work folders
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results" "$work/steps"
mkdir -p "$work/steps"
results=$(variable RESULTS_DIR)
reports=$(variable REPORTS_DIR)
logs=$(variable LOG_DIR)
case "$results" in
    "$work"/*) ;;
    *) fail "results folder '$results' lies outside $work" ;;
esac

# Run the stages
for stage in synth floorplan place cts route finish; do
    start=$SECONDS
    "${orfs[@]}" "$stage" > "$work/steps/$stage.log" 2>&1 || fail_log "stage $stage failed" "$work/steps/$stage.log"
    echo "flow: $stage done in $((SECONDS - start)) s"
done

for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done

# Count the violations left by the detailed router
route_log=$logs/5_2_route.log
[ -f "$route_log" ] || fail "missing $route_log"
violations=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
[ -n "$violations" ] || fail_log "no violation count in the router's log" "$route_log"
echo "flow: $violations routing violations, reports in $reports"

# Time the final layout one corner at a time
slack() {
    local corner=$1 libs=$2 log=$work/steps/timing_$1.log
    RESULTS_DIR=$results PROJECT_SDC=$root/flow/decimator.sdc CORNER_LIB_FILES=$libs \
        openroad -no_init -no_splash -threads $cores -exit "$root/flow/timing.tcl" > "$log" 2>&1 \
        || fail_log "timing at the $corner corner failed" "$log"
    grep -qE '^(\[ERROR|Error)' "$log" && fail_log "timing at the $corner corner reported errors" "$log"
    grep -qE '^Warning: There (is|are) ' "$log" && fail_log "check_setup found unconstrained or unclocked logic at the $corner corner" "$log"
    for check in setup hold; do
        value=$(grep -E "^$check slack -?[0-9.]+(e[-+]?[0-9]+)?$" "$log" | tail -n 1 | sed "s/^$check slack //")
        [ -n "$value" ] || fail_log "no $check slack at the $corner corner" "$log"
        printf -v "${check}_$corner" "%s" "$value"
    done
    echo "flow: $corner corner timed, see $log"
}

slow_libs=$(variable SLOW_LIB_FILES)
fast_libs=$(variable FAST_LIB_FILES)
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || fail "no corner libraries in $config"
slack slow "$slow_libs"
slack fast "$fast_libs"

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
