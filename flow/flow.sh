#!/usr/bin/env bash
# Routed sequencer: stock ORFS run, then slack at the slow and fast corners and the router's violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDKs}"

rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${FLOW_CORES:-2}")

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Output budget, the sequencer delay of the whole-converter decks
deck=$root/benches/converter.inc
budget=$(sed -n 's/^\.param seq_delay *= *\([0-9][0-9.]*\)n *$/\1/p' "$deck")
[[ $budget =~ ^[0-9]+(\.[0-9]+)?$ ]] || fail "no single seq_delay in ns in $deck"
export MOTNULL_SEQ_DELAY=$budget

# ORFS, RTL to the final layout
if ! "${orfs[@]}" finish > "$work/orfs.log" 2>&1; then
  tail -n 30 "$work/orfs.log" >&2
  fail "ORFS stopped, see $work/orfs.log"
fi

results=$work/results/sky130hd/motnull_seq/base
reports=$work/reports/sky130hd/motnull_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
  [[ -s $file ]] || fail "missing $file"
done
# an empty DRC report means a clean route
[[ -e $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"

# Timing, one corner's Liberty at a time
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$("${orfs[@]}" "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $liberty ]] || fail "no $variable"
  FLOW_RESULTS=$results FLOW_REPORTS=$work FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
    MOTNULL_SDC=$root/flow/motnull_seq.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log" >&2; fail "timing at $corner failed"; }
done

figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2" | tail -n 1)
  [[ -n $value ]] || fail "no $1 in $2"
  echo "$value"
}

setup_slow=$(figure setup_slack_ns_slow "$work/timing_slow.log")
setup_fast=$(figure setup_slack_ns_fast "$work/timing_fast.log")
hold_slow=$(figure hold_slack_ns_slow "$work/timing_slow.log")
hold_fast=$(figure hold_slack_ns_fast "$work/timing_fast.log")
output_slow=$(figure output_delay_ns_slow "$work/timing_slow.log")
output_fast=$(figure output_delay_ns_fast "$work/timing_fast.log")
area=$(figure core_area_um2 "$work/timing_slow.log")
cells=$(figure std_cells "$work/timing_slow.log")

# Violations: the detailed router's count and report, and the antenna check after routing
route_log=$work/logs/sky130hd/motnull_seq/base/5_2_route.log
routing=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[[ -n $routing ]] || fail "no violation count in $route_log"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
if (( listed > routing )); then routing=$listed; fi
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*/\1/p' "$route_log" | tail -n 1)
[[ -n $antenna ]] || fail "no antenna count in $route_log"

min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "seq_delay_ns = $budget"
echo "output_delay_slow_ns = $output_slow"
echo "output_delay_fast_ns = $output_fast"
echo "drc_violations = $((routing + antenna))"
echo "routing_violations = $routing"
echo "antenna_violations = $antenna"
echo "core_area_um2 = $area"
echo "std_cells = $cells"
