#!/bin/sh
set -eu

# Logs go to the run folder when there is one, else under build/
build=${SIGNOFF_DIR:-build/rtl/bench}
mkdir -p "$build"

# COMPILE
iverilog -g2012 -s etalif_counter_tb -o "$build/counter_tb.vvp" \
    rtl/etalif_counter.sv rtl/etalif_counter_tb.sv
iverilog -g2012 -s etalif_counter_reset_tb -o "$build/counter_reset_tb.vvp" \
    rtl/etalif_counter.sv rtl/etalif_counter_reset_tb.sv

# SIMULATE
vvp -n "$build/counter_tb.vvp" >"$build/counter_tb.log"
vvp -n "$build/counter_reset_tb.vvp" >"$build/counter_reset_tb.log"

# REPORT
# Each figure must appear exactly once, so a truncated or doubled log fails here rather than reading as zero.
figure() {
    lines=$(grep -c "^$1 = [0-9][0-9]*\$" "$2" || true)
    if [ "$lines" != 1 ]; then
        echo "$2: expected one '$1 = N' line, found $lines" >&2
        exit 1
    fi
    grep "^$1 = " "$2"
}

figure failures "$build/counter_tb.log"
figure unknown_outputs "$build/counter_reset_tb.log"
