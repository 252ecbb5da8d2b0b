#!/usr/bin/env bash
# Trim register through the stock OpenROAD flow on sky130hd: flow/run.sh [WORK_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
jobs=${FLOW_JOBS:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "error: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder" >&2
  exit 1
fi
for corner in ss_100C_1v60 ff_n40C_1v95; do
  liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
  [ -f "$liberty" ] || { echo "error: $liberty is missing" >&2; exit 1; }
done
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

# Start clean, so that the bench never reads an earlier run's reports
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow writes only under WORK_HOME, and make runs from there so that FLOW_HOME stays untouched
cd "$work"
start=$(date +%s)
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$jobs" finish 2>&1 | tee "$work/flow.log"
echo "flow: $(( $(date +%s) - start )) s"

final=$work/results/sky130hd/ember_trimreg/base
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
  [ -s "$final/$file" ] || { echo "error: the flow left no $file" >&2; exit 1; }
done
