#!/usr/bin/env bash
# ----------------------------------------------------------------
# run.sh
# Encoder through the stock OpenROAD flow
# ----------------------------------------------------------------

set -euo pipefail
shopt -s inherit_errexit

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "usage: $0 WORK_FOLDER (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=ihp-sg13g2/fogtiq_encoder

# ---------------------------------------------------------------- flow
# Earlier results are removed because make would keep them after a change to
# the configuration or the hooks.

for folder in logs objects reports results; do
    rm -rf "$work/$folder/$design"
done

if ! (cd "$work" && make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$here/config.mk" FLOW_HOME="$flow_home" \
        WORK_HOME="$work" NUM_CORES=2) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

logs=$work/logs/$design/base
results=$work/results/$design/base
reports=$work/reports/$design/base

# ---------------------------------------------------------------- figures

fail() {
    echo "$1" >&2
    exit 1
}

metric() {
    jq -e --arg key "$2" '.[$key] | numbers' "$1" \
        || fail "no number $2 in $1"
}

slack() {
    local value
    value=$(metric "$logs/6_report.json" "finish__timing__$1__ws__corner:$2")
    awk -v value="$value" 'BEGIN { exit !(value > -1e6 && value < 1e6) }' \
        || fail "no constrained $1 path at the $2 corner"
    printf '%.3f' "$value"
}

sdc=$results/6_final.sdc
[ -s "$sdc" ] || fail "no final SDC at $sdc"

period=$(awk '$1 == "create_clock" {
        for (i = 2; i < NF; i++) if ($i == "-period") { print $(i + 1); found++ }
    }
    END { exit found != 1 }' "$sdc") || fail "no single clock period in $sdc"

# Only the derates on every cell and net count, not those on named instances.
derate=$(awk '$1 == "set_timing_derate" && $NF ~ /^[0-9.]+$/ {
        for (i = 2; i < NF; i++) {
            if ($i == "-early" && (early == "" || 1 - $NF < early)) early = 1 - $NF
            if ($i == "-late" && (late == "" || $NF - 1 < late)) late = $NF - 1
        }
    }
    END {
        if (early == "" || late == "") exit 1
        printf "%g", 100 * (early < late ? early : late)
    }' "$sdc") || fail "no early and late derate in $sdc"

# Antenna violations left by the router count as routing violations.
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)

# The clocked-off draw is the leakage column of the stock power report, since
# no net toggles with the clock stopped: the larger corner, at the lowest dvdd.
off_ua=$(awk '$1 == "Total" && NF >= 5 { found++; if ($4 > worst) worst = $4 }
    END { if (found != 2) exit 1; printf "%.4f", 1e6 * worst / 1.08 }' "$reports/6_finish.rpt") \
    || fail "no power report of two corners in $reports/6_finish.rpt"

setup_slow=$(slack setup slow)
hold_slow=$(slack hold slow)
setup_fast=$(slack setup fast)
hold_fast=$(slack hold fast)

echo "period_ns = $(printf '%g' "$period")"
echo "derate_pct = $derate"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $((drc + antenna))"
echo "off_ua = $off_ua"
