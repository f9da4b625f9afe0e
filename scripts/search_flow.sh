#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
    echo "search_flow: $1" >&2
    exit 1
}

# The flow is run from the RTL every time, because its make rules do not
# follow config.mk.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/figures.txt"

export PROJECT_ROOT=$root REPORT_FILE=$work/figures.txt
flow=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/search/config.mk" WORK_HOME="$work" NUM_CORES=2)
logs=$work/logs/sky130hd/search/base
reports=$work/reports/sky130hd/search/base

# STOCK FLOW
start=$(date +%s)
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the stock flow failed, see $work/flow.log"
fi
echo "flow wall time $(( $(date +%s) - start )) s"

# REPORT
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/search/report.tcl" \
        RUN_LOG_NAME_STEM=search_report > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    fail "the final report failed, see $work/report.log"
fi
[ -s "$work/figures.txt" ] || fail "the final report wrote no figures"
grep -E "^(corner|cells) " "$work/report.log" || fail "the final report printed no corner or cell summary"

# FIGURES
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name { print $2 }' "$2")
    [ -n "$value" ] || fail "$1 could not be read from $2"
    echo "$value"
}

# ROUTING AND LAYOUT
drc=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"])
PYTHON
) || fail "the routing violations could not be read from $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "routing violations read as '$drc'"

layout=$(cat "$reports/6_drc_count.rpt" 2>/dev/null) || true
[[ $layout =~ ^[0-9]+$ ]] || fail "the flow's KLayout DRC count could not be read from $reports/6_drc_count.rpt"

slew=$(figure max_slew "$work/figures.txt")
capacitance=$(figure max_capacitance "$work/figures.txt")
fanout=$(figure max_fanout "$work/figures.txt")
antenna=$(figure antenna_nets "$work/figures.txt")
setup=$(figure setup_slack_ns "$work/figures.txt")
hold=$(figure hold_slack_ns "$work/figures.txt")

echo "routing $drc, antenna nets $antenna, KLayout DRC $layout, max slew $slew, max capacitance $capacitance, max fanout $fanout"
echo "violations = $(( drc + antenna + layout + slew + capacitance + fanout ))"
printf "setup_slack_ns = %.3f\n" "$setup"
printf "hold_slack_ns = %.3f\n" "$hold"
