#!/bin/sh
# ----------------------------------------------------------------------
# run_logic.sh  sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# bench and the figure it must print
for pair in gaucorr_sequencer_tb:bench_failures gaucorr_sequencer_reset_tb:reset_unknowns; do
    bench=${pair%%:*}
    figure=${pair#*:}

    if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" \
            "$root/rtl/gaucorr_sequencer.sv" "$root/benches/logic/$bench.sv" \
            > "$work/$bench.compile.log" 2>&1; then
        cat "$work/$bench.compile.log" >&2
        echo "run_logic: $bench does not compile" >&2
        exit 1
    fi

    if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
        tail -n 30 "$work/$bench.log" >&2
        echo "run_logic: $bench failed to run" >&2
        exit 1
    fi

    lines=$(grep -c -E "^$figure = [0-9]+\$" "$work/$bench.log")
    if [ "$lines" -ne 1 ]; then
        tail -n 30 "$work/$bench.log" >&2
        echo "run_logic: $bench printed $lines lines of $figure" >&2
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN|checked)' "$work/$bench.log"
    grep -E "^$figure = " "$work/$bench.log"
done
