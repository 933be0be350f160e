#!/usr/bin/env bash
# Logic bench of the decimator

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
work=$(mkdir -p "$work" && cd "$work" && pwd)

model=$root/model/sturdy_model.sv
design=$root/rtl/decimator.sv
bench=$root/rtl/tb/decimator_tb.sv
reset_bench=$root/rtl/tb/decimator_reset_tb.sv

# List the cases: a name, then the plusargs of the bench and the model
cases=(
    "sine +outputs=300 +seed=1"
    "dc +outputs=120 +amplitude=0 +dc=-0.5 +seed=2"
    "full_scale +outputs=128 +amplitude=0.97 +frequency=250 +seed=3"
)

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

# Show the end of a log and stop
fail_log() {
    tail -n 20 "$2" >&2
    fail "$1, see $2"
}

# Read the last "NAME = integer" line of a log
figure() {
    local value
    value=$(grep -E "^$1 = -?[0-9]+$" "$2" | tail -n 1 | sed "s/^$1 = //")
    [ -n "$value" ] || fail_log "no $1 line" "$2"
    echo "$value"
}

# Sum up one run of the bench
summary() {
    echo "$(grep -E '^compared ' "$1" | tail -n 1), $(grep -E '^largest ' "$1" | tail -n 1)"
}

for file in "$model" "$design" "$bench" "$reset_bench"; do
    [ -f "$file" ] || fail "missing $file"
done
command -v verilator > /dev/null || fail "verilator not found"
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"

total=0

# Build the Verilator bench
echo "verilator: building in $work/verilator"
start=$SECONDS
rm -rf "$work/verilator"
mkdir -p "$work/verilator"
verilator --binary --timing -Wno-fatal --build-jobs 3 \
    -Mdir "$work/verilator/obj" --top-module decimator_tb \
    "$model" "$design" "$bench" > "$work/verilator/build.log" 2>&1 \
    || fail_log "Verilator build failed" "$work/verilator/build.log"
[ -x "$work/verilator/obj/Vdecimator_tb" ] || fail_log "no Verilator binary" "$work/verilator/build.log"
echo "verilator: built in $((SECONDS - start)) s"

# Run the Verilator cases
for entry in "${cases[@]}"; do
    read -r name args <<< "$entry"
    log=$work/verilator/$name.log
    start=$SECONDS
    # shellcheck disable=SC2086
    "$work/verilator/obj/Vdecimator_tb" $args > "$log" 2>&1 || fail_log "Verilator run $name failed" "$log"
    count=$(figure failures "$log") || exit 1
    total=$((total + count))
    echo "verilator $name: $(summary "$log"), $((SECONDS - start)) s"
done

# Build the Icarus bench
echo "icarus: building in $work/icarus"
start=$SECONDS
rm -rf "$work/icarus"
mkdir -p "$work/icarus"
iverilog -g2012 -o "$work/icarus/decimator_tb.vvp" -s decimator_tb \
    "$model" "$design" "$bench" > "$work/icarus/build.log" 2>&1 \
    || fail_log "Icarus build failed" "$work/icarus/build.log"
echo "icarus: built in $((SECONDS - start)) s"

# Run the Icarus cases
for entry in "${cases[@]}"; do
    read -r name args <<< "$entry"
    log=$work/icarus/$name.log
    start=$SECONDS
    # shellcheck disable=SC2086
    vvp -n "$work/icarus/decimator_tb.vvp" $args > "$log" 2>&1 || fail_log "Icarus run $name failed" "$log"
    count=$(figure failures "$log") || exit 1
    total=$((total + count))
    echo "icarus $name: $(summary "$log"), $((SECONDS - start)) s"
done

# Run the reset test
echo "icarus: reset test"
log=$work/icarus/reset.log
iverilog -g2012 -o "$work/icarus/decimator_reset_tb.vvp" -s decimator_reset_tb \
    "$design" "$reset_bench" > "$work/icarus/reset_build.log" 2>&1 \
    || fail_log "Icarus build of the reset test failed" "$work/icarus/reset_build.log"
vvp -n "$work/icarus/decimator_reset_tb.vvp" > "$log" 2>&1 || fail_log "reset test failed" "$log"
unknown=$(figure unknown_outputs "$log") || exit 1
echo "icarus reset: $(grep -E '^[0-9]+ samples' "$log" | tail -n 1)"

echo "failures = $total"
echo "unknown_outputs = $unknown"
