#!/usr/bin/env bash
# SA control through the stock OpenROAD flow

set -euo pipefail

root=$(pwd)
work=$root/build/flow
out=${SIGNOFF_DIR:-$work/report}
results=$work/results/sky130hd/sa_ctrl/base
reports=$work/reports/sky130hd/sa_ctrl/base
logs=$work/logs/sky130hd/sa_ctrl/base

# Start from an empty folder
# The flow's make rules do not see a changed config.mk or SDC, so every run
# starts again from synthesis.
rm -rf "$work"
mkdir -p "$work" "$out"

# Run KLayout's DRC on one thread
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc" || { echo "Error: the DRC deck sets no thread count"; exit 1; }

# Synthesise, place, route and check
echo "running the flow into $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES=1 KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" \
    finish drc > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "Error: the flow failed, see $work/flow.log"
  exit 1
fi
echo "routed: $(grep 'DRT-0199' "$logs/5_2_route.log" | tail -1 || true)"

# Time the routed block at every corner
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SS_HOT_LIB_FILES=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
export SS_COLD_LIB_FILES=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FF_COLD_LIB_FILES=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FLOW_RESULTS=$results TIMING_OUT=$out TIMING_SDC=$root/logic/sa_ctrl.sdc
for mode in checks delays; do
  echo "timing the routed block: $mode"
  if ! TIMING_MODE=$mode openroad -exit -no_init -threads 1 "$root/logic/timing.tcl" \
      > "$out/timing.$mode.log" 2>&1; then
    tail -30 "$out/timing.$mode.log"
    echo "Error: the timing script failed, see $out/timing.$mode.log"
    exit 1
  fi
done
grep -e ' slack at ' "$out/timing.checks.log"

# Print the figures and the table of path delays
python3 -m logic.flow_figures --slack "$out/slack.csv" --delays "$out/delays.csv" \
  --route "$logs/5_2_route.log" --drc "$reports/6_drc.lyrdb" --table "$out/paths.md"
