#!/usr/bin/env bash
# Control logic through the stock ORFS flow
set -euo pipefail
cd "$(dirname "$0")/.."

# Check the tools
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "FLOW_HOME does not name the ORFS flow folder"; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "PDK_ROOT does not name the kit folder"; exit 1; }

# Start from an empty work folder
work=build/flow
run=sky130hd/pll_ctrl/base
rm -rf "$work"
mkdir -p "$work"

# Run the flow to a finished block and its layout check
log=$work/flow.log
echo "Running ORFS on pll_ctrl (log: $log)"
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish drc > "$log" 2>&1; then
  tail -n 40 "$log"
  echo "flow failed: see $log"
  exit 1
fi

# Check the results
for file in results/$run/6_final.gds results/$run/6_final.odb logs/$run/6_report.json \
            reports/$run/6_corners.rpt reports/$run/6_drc_count.rpt; do
  [ -s "$work/$file" ] || { echo "flow left no $work/$file"; exit 1; }
done

# Report each step's time
for step in "$work"/logs/$run/*.log; do
  line=$(grep -h '^Elapsed time:' "$step" | tail -n 1) || continue
  printf '%-24s %s\n' "$(basename "$step" .log)" "${line#Elapsed time: }"
done
