#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  Controller through ORFS, then timed one corner at a time
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

# One thread keeps the run inside its CPU budget on a shared 2-core runner.
export OCAVO_ROOT=$root
export OCAVO_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export NUM_CORES=1
export TMPDIR=/tmp

results=$work/results/sky130hd/ocavo_controller/base
rm -rf "$work"/{logs,objects,reports,results,sta}
mkdir -p "$work/sta"

# -----------------------------------------------------------------------------
# Stock flow
# -----------------------------------------------------------------------------

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
     > "$work/orfs.log" 2>&1; then
  tail -n 40 "$work/orfs.log"
  echo "run.sh: the ORFS flow failed, see $work/orfs.log" >&2
  exit 1
fi

# -----------------------------------------------------------------------------
# Slack at each corner
# -----------------------------------------------------------------------------

for corner in slow fast; do
  case $corner in
    slow) lib=$OCAVO_LIB/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$OCAVO_LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  STA_CORNER=$corner STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/controller.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
    > "$work/sta/$corner.log" 2>&1 || { tail -n 20 "$work/sta/$corner.log"; exit 1; }
done
