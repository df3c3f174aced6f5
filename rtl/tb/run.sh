#!/usr/bin/env bash
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -o "$out/lna_wake_tb.vvp" rtl/lna_wake.sv rtl/tb/wake_reference.sv rtl/tb/lna_wake_tb.sv
iverilog -g2012 -o "$out/lna_wake_reset_tb.vvp" rtl/lna_wake.sv rtl/tb/lna_wake_reset_tb.sv

# run a bench, show its output, and fail unless each figure is printed exactly once
run_bench() {
    local bench=$1
    shift
    local status=0
    vvp -n "$out/$bench.vvp" > "$out/$bench.log" || status=$?
    cat "$out/$bench.log"
    if [ "$status" -ne 0 ]; then
        echo "vvp exited with $status on $bench" >&2
        exit 1
    fi
    for figure in "$@"; do
        local found
        found=$(grep -cE "^$figure = [0-9]+$" "$out/$bench.log" || true)
        if [ "$found" -ne 1 ]; then
            echo "$bench printed '$figure = N' $found times, expected once" >&2
            exit 1
        fi
    done
}

run_bench lna_wake_tb checks failures
run_bench lna_wake_reset_tb unknown_before_reset unknown_outputs
