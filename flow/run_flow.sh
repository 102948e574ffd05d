#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh : stock OpenROAD flow for the control logic
# ----------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
root=$PWD
config=$root/flow/config.mk
if [[ ! -f $config ]]; then
  echo "run_flow.sh: start in the project root" >&2
  exit 1
fi

# ---- Run folder ----
if [[ $# -ne 0 ]]; then
  echo "usage: bash flow/run_flow.sh" >&2
  exit 2
fi
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=$(realpath -m "${work:-$root/build/flow}")
rm -rf "$work"
mkdir -p "$work"
results=$work/results/ihp-sg13g2/pigra_ctrl/base
logs=$work/logs/ihp-sg13g2/pigra_ctrl/base

# Yosys's abc hangs with a long TMPDIR where TERM is unset or dumb
export TMPDIR=/tmp

# ---- Flow ----
# The flow's own log stays out of stdout, where its lines could be read as figures
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ---- Figures ----
# Every figure is read before any is printed, so a missing one prints none
python3 - "$logs" <<'PYTHON'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])

def metric(stage, key, integer=False):
    try:
        value = json.loads((logs / f"{stage}.json").read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"run_flow.sh: no {key} in {stage}.json ({error})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"run_flow.sh: {key} in {stage}.json reads {value!r}")
    if integer and (value != int(value) or value < 0):
        sys.exit(f"run_flow.sh: {key} in {stage}.json is no count ({value!r})")
    return value

setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
drc = metric("5_2_route", "detailedroute__route__drc_errors", integer=True)
antenna = metric("5_2_route", "detailedroute__antenna__violating__nets", integer=True)

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {int(drc + antenna)}")
PYTHON
