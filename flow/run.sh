#!/usr/bin/env bash
# Correction logic through the stock ORFS flow, and its routed timing, DRC and LVS figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow/work}}")
mkdir -p "$work"

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=2
# Yosys's abc fails to make its temporary folder when TERM is unset (as in CI).
export TMPDIR=/tmp

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/gadres_correction/base
reports=$work/reports/ihp-sg13g2/gadres_correction/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Flow
# The flow's `make lvs` compares nothing on this platform (it writes "LVS not supported on
# this platform" and exits 0), so we stop after the final report and run the kit's deck from
# flow/lvs.sh. Old results are removed first, or make would take them for current ones.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/lvs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done

# Timing, antennas and size
export FLOW_RESULTS=$results
export GADRES_SDC=$root/flow/constraint.sdc
export SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
if ! openroad -no_init -no_splash -exit "$root/flow/final_timing.tcl" \
    >"$work/final_timing.log" 2>&1; then
  tail -n 30 "$work/final_timing.log" >&2
  fail "final timing failed, see $work/final_timing.log"
fi
grep -q '^figure ' "$work/final_timing.log" || fail "no figures in $work/final_timing.log"

declare -A figure
while read -r _ name _ value; do
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "unreadable figure $name = $value"
  figure[$name]=$value
done < <(grep '^figure ' "$work/final_timing.log")

# Detailed routing DRC
# The router reports each violation on a line of its own that starts with "violation type".
drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "missing $drc_report"
drc=$(grep -c '^ *violation type' "$drc_report" || true)
route_log=$work/logs/ihp-sg13g2/gadres_correction/base/5_2_route.log
router_count=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -n 1 | grep -o '[0-9]*$') ||
  fail "no violation count in $route_log"
[[ $router_count == "$drc" ]] || fail "router counts $router_count violations, its report $drc"

# Layout versus schematic
lvs_line=$("$root/flow/lvs.sh" "$work") || fail "LVS did not run, see $work/lvs"
[[ $lvs_line =~ ^lvs_mismatches\ =\ ([0-9]+)$ ]] || fail "unreadable LVS figure: $lvs_line"
lvs=${BASH_REMATCH[1]}

# Figures
names=(setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
  antenna_violations cells area_um2)
for name in "${names[@]}"; do
  [[ -n ${figure[$name]:-} ]] || fail "no $name in $work/final_timing.log"
done
worst() {
  python3 -c 'import sys; print(min(float(x) for x in sys.argv[1:]))' "$@"
}
setup=$(worst "${figure[setup_slack_slow_ns]}" "${figure[setup_slack_fast_ns]}")
hold=$(worst "${figure[hold_slack_slow_ns]}" "${figure[hold_slack_fast_ns]}")

for name in "${names[@]}"; do
  echo "$name = ${figure[$name]}"
done
echo "drc_violations = $drc"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + figure[antenna_violations]))"
echo "lvs_mismatches = $lvs"
