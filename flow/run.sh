#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
results=$work/results/sky130hd/sar_cal/base
logs=$work/logs/sky130hd/sar_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $((SECONDS - start))"

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty/$lib FLOW_RESULTS=$results \
      openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1; then
    cat "$work/sta_$corner.log" >&2
    exit 1
  fi
done

# FIGURES
python3 flow/report.py "$work/sta_slow.log" "$work/sta_fast.log" "$logs/5_2_route.json" "$logs/6_report.json"
