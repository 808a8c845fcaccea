#!/usr/bin/env bash
# Logic block through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
root=$(pwd)
design=${1:-}
cores=2

# Check the design and the tools
if [ -z "$design" ] || [ ! -f "flow/$design.mk" ]; then
    echo "usage: flow/run.sh DESIGN [WORK], with flow/DESIGN.mk and flow/DESIGN.sdc" >&2
    exit 1
fi
work=$(realpath -m "${2:-${SIGNOFF_DIR:-build/flow/$design}}")
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
    || { echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

# Keep the caller's make settings out of the flow
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty work folder
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/final_sta"
mkdir -p "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/$design.mk"
      WORK_HOME="$work" NUM_CORES=$cores)

# Run the stock flow to the routed design
echo "flow: running ORFS on $design in $work" >&2
start=$SECONDS
if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: ORFS finished in $((SECONDS - start)) s" >&2

# Time the routed design at both corners
echo "flow: final timing and power" >&2
export FINAL_STA_DIR="$work/final_sta"
(cd "$work" && "${orfs[@]}" run RUN_SCRIPT="$root/flow/final_sta.tcl" RUN_LOG_NAME_STEM=final_sta) \
    > "$work/final_sta.log" 2>&1 || { tail -30 "$work/final_sta.log" >&2; exit 1; }

# Read the figures
python3 scripts/flow_figures.py "$design" "$work"
