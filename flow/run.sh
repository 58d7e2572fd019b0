#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/decim_flow}/orfs"
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in openroad yosys sta python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${DECIM_FLOW_CORES:-2}" finish >"$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "the OpenROAD flow stopped (log: $work/flow.log)"
  exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

# ROUTED DESIGN, ONE CORNER AT A TIME
results="$work/results/ihp-sg13g2/decim/base"
reports="$work/reports/ihp-sg13g2/decim/base"
for corner in slow fast; do
  case $corner in
    slow) lib="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  LIBERTY="$lib" NETLIST="$results/6_final.v" SPEF="$results/6_final.spef" \
    SDC="$root/flow/constraint.sdc" sta -no_splash -exit "$root/flow/sta.tcl" \
    >"$work/sta_$corner.log" 2>&1 || { cat "$work/sta_$corner.log"; echo "sta failed at $corner"; exit 1; }
done

python3 "$root/flow/figures.py" "$work/logs/ihp-sg13g2/decim/base/5_2_route.json" \
  "$reports/5_route_drc.rpt" "$work/sta_slow.log" "$work/sta_fast.log"
