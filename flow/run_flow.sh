#!/bin/sh
# ----------------------------------------------------------------------
# run_flow.sh  sequencer through the stock OpenROAD flow and its STA
# ----------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-3}
stage=gaucorr_sequencer/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# fresh products on every run
rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------
# RTL to routed layout
# ----------------------------------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow: the flow failed, log in $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/$stage
reports=$work/reports/sky130hd/$stage
logs=$work/logs/sky130hd/$stage
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
            "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    if [ ! -f "$file" ]; then
        echo "run_flow: missing $file" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------
# Routing and DRC violations
# ----------------------------------------------------------------------

# The detailed router lists each violation of its last pass as a
# "violation type" line with indented details, and logs the count of
# every pass.
reported=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
unparsed=$(grep -v -c -E '^(violation type|[[:space:]]|$)' "$reports/5_route_drc.rpt" || true)
logged=$(grep 'Number of violations' "$logs/5_2_route.log" | tail -n 1 | sed -n 's/.*= *\([0-9][0-9]*\).*/\1/p')
if [ "$unparsed" -ne 0 ] || [ -z "$logged" ]; then
    echo "run_flow: detailed route report or log not understood" >&2
    exit 1
fi
violations=$((reported > logged ? reported : logged))

# ----------------------------------------------------------------------
# Slack, one Liberty corner at a time
# ----------------------------------------------------------------------
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
sta_log=$work/sta.log
: > "$sta_log"
for corner in slow fast; do
    case $corner in
        slow) liberty="sky130_fd_sc_hd__ss_n40C_1v60.lib sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
        fast) liberty="sky130_fd_sc_hd__ff_n40C_1v95.lib sky130_fd_sc_hd__ff_100C_1v95.lib" ;;
    esac
    for name in $liberty; do
        if ! LIBERTY="$libraries/$name" RESULTS="$results" CORNER="$corner" \
                openroad -no_init -no_splash -exit "$root/flow/slack.tcl" \
                > "$work/sta_$name.log" 2>&1; then
            tail -n 20 "$work/sta_$name.log" >&2
            echo "run_flow: STA failed with $name" >&2
            exit 1
        fi
        grep '^slack_' "$work/sta_$name.log" >> "$sta_log" || true
    done
done

# worst of each corner's libraries; every library must give both figures
figures=$(awk '
    /^slack_(setup|hold)_(slow|fast) = -?[0-9.]+(e-?[0-9]+)?$/ {
        key = $1; count[key]++
        if (!(key in worst) || $3 + 0 < worst[key]) worst[key] = $3 + 0
        next
    }
    { bad = 1 }
    END {
        if (bad) exit 1
        n = split("setup_slow hold_slow setup_fast hold_fast", names, " ")
        for (i = 1; i <= n; i++) {
            key = "slack_" names[i]
            if (count[key] != 2) exit 1
        }
        split("setup hold", checks, " ")
        split("slow fast", corners, " ")
        for (c = 1; c <= 2; c++) for (k = 1; k <= 2; k++)
            printf "%s_slack_%s_ns = %.3f\n", checks[k], corners[c], worst["slack_" checks[k] "_" corners[c]]
    }' "$sta_log") || { echo "run_flow: slack report not understood" >&2; exit 1; }

echo "route_violations = $violations"
echo "$figures"
