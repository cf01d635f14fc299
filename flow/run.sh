#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
reports=$work/reports/ihp-sg13g2/blurt_cal/base
logs=$work/logs/ihp-sg13g2/blurt_cal/base

# FLOW
# The work folder is emptied first so that no figure can come from an earlier run. The
# stock target lvs is not called because it fails as installed.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" BLURT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

# FIGURES
status=0
number='-\{0,1\}[0-9][0-9.]*\([eE][-+]\{0,1\}[0-9]*\)\{0,1\}'
for name in slow_setup_slack_ns slow_hold_slack_ns fast_setup_slack_ns fast_hold_slack_ns; do
  value=$(sed -n "s/^$name = \($number\)\$/\1/p" "$reports/6_corner_slack.rpt" 2>/dev/null || true)
  if [ -z "$value" ]; then
    echo "no $name in $reports/6_corner_slack.rpt" >&2
    status=1
  else
    echo "$name = $value"
  fi
done

value=$(sed -n "s/^[[:space:]]*\"detailedroute__route__drc_errors\":[[:space:]]*\([0-9][0-9]*\),\{0,1\}\$/\1/p" \
  "$logs/5_2_route.json" 2>/dev/null || true)
if [ -z "$value" ]; then
  echo "no violation count in $logs/5_2_route.json" >&2
  status=1
else
  echo "route_violations = $value"
fi

exit "$status"
