#!/usr/bin/env bash
# kf_counter on the stock ORFS flow: prints violations, slack_slow_ns and slack_fast_ns
set -euo pipefail

root="$(pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow runs from its own folder, so nothing is written under FLOW_HOME.
start=$(date +%s)
if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" KF_ROOT="$root" \
     WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: ORFS failed, log in $work/flow.log" >&2
  exit 1
fi

results="$work/results/ihp-sg13g2/kf_counter/base"
logs="$work/logs/ihp-sg13g2/kf_counter/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$logs/6_report.log"; do
  [ -s "$file" ] || { echo "flow: missing or empty $file" >&2; exit 1; }
done

# detailed-route DRC left after the last iteration, and antenna violations
python3 "$root/meas/flow_report.py" "$logs/5_2_route.log"

# each corner timed with its own Liberty alone, 5% derate from the SDC
for corner in slow fast; do
  case $corner in
    slow) lib="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  KF_ODB="$results/6_final.odb" KF_SPEF="$results/6_final.spef" KF_SDC="$root/flow/kf_counter.sdc" \
  KF_LIB="$lib" KF_CORNER=$corner openroad -exit -no_init "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || {
    tail -n 20 "sta_$corner.log"; echo "flow: STA at $corner failed" >&2; exit 1; }
  line=$(grep -E "^kf_sta $corner setup_ns [-0-9.e+]+ hold_ns [-0-9.e+]+$" "sta_$corner.log") || {
    echo "flow: no slack line in sta_$corner.log" >&2; exit 1; }
  read -r _ _ _ setup _ hold <<< "$line"
  python3 -c "import sys; print(f'slack_${corner}_ns = {min(float(sys.argv[1]), float(sys.argv[2])):.3f}')" "$setup" "$hold"
  echo "flow: $corner corner setup slack $setup ns, hold slack $hold ns"
done

echo "flow: $(( $(date +%s) - start )) s wall"
