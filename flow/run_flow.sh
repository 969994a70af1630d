#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
[ $# -eq 1 ] || { echo "usage: flow/run_flow.sh RUN_FOLDER" >&2; exit 2; }
mkdir -p "$1"
run="$(cd "$1" && pwd)"
results="$run/results/sky130hd/rx_logic/base"
kit="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd"

# fresh run
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"

# The platform sets CDL_FILE after the design configuration, so the kit's CDL masters are given here.
# A fixed thread count keeps the result the same on every machine.
if ! TMPDIR=/tmp make -C "$run" -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=3 \
    CDL_FILE="$kit/cdl/sky130_fd_sc_hd.cdl" \
    "$results/6_final.v" "$results/6_final.sdc" "$results/6_final.cdl" > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "run_flow: the flow failed, see $run/flow.log" >&2
  exit 1
fi

# figures and netlist
cd "$root"
python3 -m bioisolink.flow "$run"
python3 scripts/logic_cdl.py "$results/6_final.cdl" --output "$run/rx_logic.spice"
