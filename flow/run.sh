#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/chop_seq/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
# The flow's own output goes to a log, because signoff judges every "name = number" line on stdout.
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS stopped, see $work/flow.log" >&2
  exit 1
fi

# SIGN-OFF TIMING
# One corner's Liberty at a time, so no corner's clock latency leaks into another's checks.
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  library=$("${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")
  test -n "$library" || { echo "flow: no $key in flow/config.mk" >&2; exit 1; }
  CORNER_LIB=$library FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
    CHOP_SEQ_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 1 flow/sta.tcl >"$work/sta_$corner.log" 2>&1 || {
      echo "flow: timing at $corner stopped, see $work/sta_$corner.log" >&2
      exit 1
    }
done

python3 -m ishkar_watt.flow_report \
  --drc "$work/reports/ihp-sg13g2/chop_seq/base/5_route_drc.rpt" \
  --route-log "$work/logs/ihp-sg13g2/chop_seq/base/5_2_route.log" \
  --timing "slow=$work/sta_slow.log" "fast=$work/sta_fast.log"
