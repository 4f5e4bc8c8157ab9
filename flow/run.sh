#!/usr/bin/env bash
# usage: flow/run.sh FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 FOLDER" >&2
  exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
cores=$(nproc)

results=$work/results/ihp-sg13g2/rajtik_logic/base
logs=$work/logs/ihp-sg13g2/rajtik_logic/base

# stock flow from synthesis to the routed, extracted design, without the GDS
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/timing_* "$work"/checks_*
make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
}

# each corner on its own
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RAJTIK_CORNER=$corner RAJTIK_LIBERTY=$liberty RAJTIK_ODB=$results/6_final.odb \
  RAJTIK_SPEF=$results/6_final.spef RAJTIK_SDC=$flow/rajtik_logic.sdc \
  RAJTIK_REPORT=$work/timing_$corner.rpt RAJTIK_CHECKS=$work/checks_$corner.rpt \
    openroad -exit -no_init -threads "$cores" "$flow/corner_timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || {
    echo "flow: timing at $corner failed, see $work/timing_$corner.log" >&2
    exit 1
  }
done
