#!/bin/sh
# Decimator flow bench

set -eu

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the setting and the tools
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout awk; do
    command -v "$tool" > /dev/null 2>&1 || fail "$tool is not on PATH"
done

root=$(pwd)
[ -f "$root/flow/config.mk" ] || fail "run from the project root"
mkdir -p "$SIGNOFF_DIR"
out=$(cd "$SIGNOFF_DIR" && pwd)
work="$out/orfs"
config="$root/flow/config.mk"
export TMPDIR=/tmp

# Use two threads at low priority, since the flow runs beside the modulator's simulations in CI
orfs() {
    nice -n 10 make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-2}" "$@"
}

# Read the flow's paths and corner libraries
setting() {
    value=$(orfs -s "print-$1" 2> /dev/null | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the flow gives no $1"
    echo "$value"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
slow_liberty=$(setting SLOW_LIB_FILES)
fast_liberty=$(setting FAST_LIB_FILES)

# Run the stock flow through the final report
echo "stock flow into $work, log in $out/flow.log"
start=$(date +%s)
if ! orfs finish > "$out/flow.log" 2>&1; then
    tail -n 20 "$out/flow.log" >&2
    fail "the stock flow stopped"
fi
echo "stock flow done in $(($(date +%s) - start)) s"
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Count what detailed routing left
route_log="$logs/5_2_route.log"
[ -f "$route_log" ] || fail "no detailed routing log"
grep -q "Complete detail routing" "$route_log" || fail "detailed routing did not complete"
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"
echo "detailed routing left $violations violations"

# Time the routed design one corner at a time
for corner in slow fast; do
    eval "liberty=\$${corner}_liberty"
    log="$out/slack-$corner.log"
    echo "timing at $corner with $(basename "$liberty")"
    if ! SLACK_CORNER="$corner" SLACK_LIBERTY="$liberty" SLACK_SDC="$root/flow/decimator.sdc" \
        RESULTS_DIR="$results" openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" \
        > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at $corner stopped"
    fi
    grep -q "^Error" "$log" && fail "timing at $corner reported an error, see $log"
    endpoints=$(sed -n "s/^timed endpoints at $corner: \([0-9][0-9]*\)$/\1/p" "$log")
    setup=$(sed -n "s/^worst setup slack at $corner: \(-*[0-9.][0-9.]*\) ns$/\1/p" "$log")
    hold=$(sed -n "s/^worst hold slack at $corner: \(-*[0-9.][0-9.]*\) ns$/\1/p" "$log")
    [ -n "$endpoints" ] && [ "$endpoints" -gt 0 ] || fail "no timed endpoints at $corner"
    [ -n "$setup" ] || fail "no setup slack at $corner"
    [ -n "$hold" ] || fail "no hold slack at $corner"
    echo "$corner: setup $setup ns, hold $hold ns over $endpoints endpoints"
    eval "${corner}_setup=\$setup ${corner}_hold=\$hold"
done

# Print the worst of both corners
echo "route_violations = $violations"
awk -v slow="$slow_setup" -v fast="$fast_setup" \
    'BEGIN { printf "setup_slack_ns = %.3f\n", (slow < fast) ? slow : fast }'
awk -v slow="$slow_hold" -v fast="$fast_hold" \
    'BEGIN { printf "hold_slack_ns = %.3f\n", (slow < fast) ? slow : fast }'
