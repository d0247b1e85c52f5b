#!/usr/bin/env bash
# Decimator through the stock OpenROAD flow, slow and fast corners, then its figures
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
config=$root/flow/decimator/config.mk
results=$work/results/sky130hd/decimator/base
logs=$work/logs/sky130hd/decimator/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# We clear make's variables and flags, which the flow's own make would otherwise inherit when the
# project's make starts this script.
unset MAKEFLAGS MFLAGS MAKELEVEL

# a fresh run, from the project's build folder so that nothing lands in the kit
rm -rf "$work"
mkdir -p "$work"
cd "$work"
TIMEFORMAT='flow: wall %0R s, CPU user %0U s, system %0S s'
time timeout 2400 make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$config" \
  WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1 \
  || { tail -n 30 flow.log >&2; fail "the flow failed or timed out; see $work/flow.log"; }
cd "$root"

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "no $file"
done

# figures of one metrics file, by key
metric() {
  python3 - "$1" "$2" <<'PY'
import json, sys
path, key = sys.argv[1:]
value = json.load(open(path))[key]
if isinstance(value, bool) or not isinstance(value, (int, float)):
    sys.exit(f"{key} in {path} is {value!r}")
print(value)
PY
}

violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || fail "no routing violation count"
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets) || fail "no antenna count"
echo "route_violations = $violations"

# OpenSTA on the final layout, one corner loaded at a time
read_figure() {
  local value
  value=$(sed -n "s/^$1 = \(-\?[0-9.]\+\)$/\1/p" "$2")
  [[ -n $value ]] || fail "no $1 in $2"
  echo "$value"
}

# each corner's Liberty, as the flow's configuration names it
corner_lib() {
  local name=${1^^}_LIB_FILES lib
  lib=$(make -s -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    "print-$name" | sed -n "s/^$name: //p")
  [[ -f $lib ]] || fail "$name in $config is not one Liberty file: '$lib'"
  echo "$lib"
}

for corner in slow fast; do
  lib=$(corner_lib "$corner")
  log=$work/sta_$corner.log
  FLOW_RESULTS=$results CORNER_LIB=$lib FLOW_SDC=$root/flow/decimator/constraint.sdc \
    timeout 600 openroad -no_init -no_splash -threads 2 -exit flow/report.tcl > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "timing at the $corner corner failed"; }
  setup=$(read_figure setup_slack_ns "$log")
  hold=$(read_figure hold_slack_ns "$log")
  echo "setup_slack_${corner}_ns = $setup"
  echo "hold_slack_${corner}_ns = $hold"
done

# cells and area from either session; power at the fast corner, where it is highest
area=$(read_figure area_um2 "$work/sta_slow.log")
cells=$(read_figure cell_count "$work/sta_slow.log")
power=$(read_figure power_mw "$work/sta_fast.log")
echo "area_um2 = $area"
echo "cell_count = $cells"
echo "power_mw = $power"
echo "antenna_nets = $antenna"
