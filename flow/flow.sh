#!/bin/sh
# Calibration logic through the stock sky130hd flow, then its violations and slack
set -eu

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT

root=$(pwd)
flow_dir=$root/flow
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run/orfs"
run=$(cd "$run" && pwd)
work=$run/orfs
results=$work/results/sky130hd/paisa_cal/base
reports=$work/reports/sky130hd/paisa_cal/base
logs=$work/logs/sky130hd/paisa_cal/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# A rerun in the same folder starts from synthesis.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# The final extraction writes into the current folder, so the flow runs from the work folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" finish >"$run/flow.log" 2>&1 ||
  { tail -30 "$run/flow.log" >&2; fail "the flow failed, see $run/flow.log"; }
cd "$root"

# number captured on the last matching line, or nothing
last_number() {
  sed -n "s/^$1/\\1/p" "$2" | tail -1
}

route_log=$logs/5_2_route.log
[ -f "$route_log" ] || fail "missing $route_log"
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"
[ -f "$reports/drt_antennas.log" ] || fail "missing $reports/drt_antennas.log"

drc=$(last_number '.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$' "$route_log")
[ -n "$drc" ] || fail "no violation count from the detailed router in $route_log"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$drc" ] || fail "$route_log counts $drc routing violations, 5_route_drc.rpt lists $listed"

antenna=$(last_number '.*ANT-0002\] Found \([0-9][0-9]*\) net violations\.$' "$route_log")
[ -n "$antenna" ] || fail "no antenna check in $route_log"

for corner in slow fast; do
  PAISA_CAL_CORNER=$corner PAISA_CAL_RESULTS=$results PAISA_CAL_SDC=$flow_dir/paisa_cal.sdc \
    openroad -no_init -no_splash -exit -threads 1 "$flow_dir/timing.tcl" >"$run/timing_$corner.log" 2>&1 ||
    { tail -30 "$run/timing_$corner.log" >&2; fail "timing at $corner failed, see $run/timing_$corner.log"; }
done

unrouted=$(last_number 'unrouted = \([0-9][0-9]*\)$' "$run/timing_slow.log")
[ -n "$unrouted" ] || fail "no unrouted count in $run/timing_slow.log"
setup=$(last_number 'setup_slack_ns = \(-*[0-9.][0-9.]*\)$' "$run/timing_slow.log")
[ -n "$setup" ] || fail "no setup slack in $run/timing_slow.log"
hold=$(last_number 'hold_slack_ns = \(-*[0-9.][0-9.]*\)$' "$run/timing_fast.log")
[ -n "$hold" ] || fail "no hold slack in $run/timing_fast.log"

# power at the typical Liberty, with the activity that power.tcl sets
PAISA_CAL_RESULTS=$results PAISA_CAL_SDC=$flow_dir/paisa_cal.sdc \
  openroad -no_init -no_splash -exit -threads 1 "$flow_dir/power.tcl" >"$run/power.log" 2>&1 ||
  { tail -30 "$run/power.log" >&2; fail "the power report failed, see $run/power.log"; }
power=$(last_number 'logic_power_uw = \([0-9.][0-9.]*\)$' "$run/power.log")
[ -n "$power" ] || fail "no logic power in $run/power.log"

electrical=0
for corner in slow fast; do
  count=$(last_number 'electrical = \([0-9][0-9]*\)$' "$run/timing_$corner.log")
  [ -n "$count" ] || fail "no slew, capacitance and fanout count in $run/timing_$corner.log"
  electrical=$((electrical + count))
done

echo "routing DRC $drc, antenna nets $antenna, unrouted nets $unrouted, slew, capacitance and fanout $electrical"
echo "violations = $((drc + antenna + unrouted + electrical))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "logic_power_uw = $power"
