#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: OTP read path through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Fresh work folder
rm -rf "$work"
mkdir -p "$work"

# Flow, two cores
export CEDARO_ROOT=$root
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed: make finish, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s"

# Figures
python3 -m cedaro.flow_report "$work"
