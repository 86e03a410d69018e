#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/etalif_counter/base
logs=$work/logs/sky130hd/etalif_counter/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FLOW
# Start from an empty tree, so that a failed step never leaves an older result behind to be read.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" finish \
    DESIGN_CONFIG="$root/flow/config.mk" ETALIF_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed (see $work/flow.log)" >&2
    exit 1
fi

# SIGN-OFF TIMING
for corner in ss_100C_1v60 ff_n40C_1v95; do
    FLOW_RESULTS="$results" CORNER_LIBERTY="$liberty/sky130_fd_sc_hd__$corner.lib" \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" >"$work/slack_$corner.log" 2>&1 || {
        echo "timing failed at $corner (see $work/slack_$corner.log)" >&2
        exit 1
    }
done

# REPORT
# Each figure must come from exactly one line of each log, or the bench fails instead of printing a zero.
# bash ignores set -e inside a command substitution, so each one is checked as well.
single() {
    lines=$(grep -c "^$1 -\{0,1\}[0-9]\{1,3\}\.[0-9]\{3\}\$" "$2" || true)
    if [ "$lines" != 1 ]; then
        echo "$2: expected one '$1 NUMBER' line, found $lines" >&2
        exit 1
    fi
    sed -n "s/^$1 //p" "$2"
}

worst() {
    first=$(single "$1" "$work/slack_ss_100C_1v60.log") || exit 1
    second=$(single "$1" "$work/slack_ff_n40C_1v95.log") || exit 1
    awk -v a="$first" -v b="$second" 'BEGIN { printf "%.3f\n", (a + 0 < b + 0) ? a : b }'
}

setup=$(worst setup_slack) || exit 1
hold=$(worst hold_slack) || exit 1

# The router's metrics hold its count after every pass and, under the bare key, the routed result.
metrics=$logs/5_2_route.json
lines=$(grep -c '"detailedroute__route__drc_errors": [0-9][0-9]*,\{0,1\}$' "$metrics" || true)
if [ "$lines" != 1 ]; then
    echo "$metrics: expected one final violation count, found $lines" >&2
    exit 1
fi
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": \([0-9][0-9]*\),\{0,1\}$/\1/p' "$metrics")

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
