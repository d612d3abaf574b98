#!/usr/bin/env bash
# Altsen controller through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -ne 1 ]; then
  echo "usage: flow/ctrl_flow.sh WORK_FOLDER" >&2
  exit 2
fi

# Check the tools and the stock flow
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "ctrl_flow.sh: $tool is not on PATH" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "ctrl_flow.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# Start from an empty work folder, so that no earlier report is read
mkdir -p "$1"
work=$(cd "$1" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
cd "$work"

# The datasheet's CLK edge is 0.04 to 0.2 ns from 10 to 90%, and the Liberty's slew runs from 20
# to 80%, so 0.03 is the sharp end on a linear ramp and 0.2 over-covers the slow end.
clk_transitions="0.03 0.2"

# Run each stage on one thread; the flow's own output goes to flow.log
export ALTSEN_ROOT=$root
export CLK_TRANSITIONS=$clk_transitions
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/orfs/config.mk"
      WORK_HOME="$work" NUM_CORES=1)
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  echo "ctrl_flow.sh: $stage"
  began=$(date +%s)
  if ! "${orfs[@]}" "$stage" >>flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "ctrl_flow.sh: the flow failed in $stage (log: $work/flow.log)" >&2
    exit 1
  fi
  echo "ctrl_flow.sh: $stage done in $(( $(date +%s) - began )) s"
done
echo "ctrl_flow.sh: flow done in $(( $(date +%s) - start )) s; time of each step:"
"${orfs[@]}" elapsed 2>&1 | sed -n 's/^\([0-9]_[0-9a-z_]*\|Total\) .*/  &/p'

# List the physical-only cells that the final netlist leaves out
run=ihp-sg13g2/altsen_ctrl/base
echo "ctrl_flow.sh: physical-only cells left out of the netlist:"
sed 's/^/  /' "reports/$run/6_physical_only.txt"

# Read the figures from the final reports
python3 "$root/flow/ctrl_reports.py" \
  --route-log "logs/$run/5_2_route.log" \
  --drc-report "reports/$run/5_route_drc.rpt" \
  --timing "reports/$run/6_finish_corners.rpt" \
  --clk-transitions $clk_transitions
