#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_ctrl.sh : Icarus runs of the control logic testbenches
# ----------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/ctrl}"
params="tb/params_tt.txt"
mkdir -p "$work"

# ---- Compile, run and validate one testbench ----
# A run is good when it compiles, ends without an error and prints its result
# line exactly once, as its last line.
run() {
  local name=$1 figure=$2
  shift 2
  local image="$work/$name.vvp"
  local log="$work/$name.log"

  if ! iverilog -g2012 -Wall -Wno-timescale -o "$image" "$@" > "$log" 2>&1; then
    echo "run_ctrl: $name does not compile" >> "$log"
    return 1
  fi
  if ! vvp -n "$image" "+pigra_params=$params" >> "$log" 2>&1; then
    echo "run_ctrl: $name stopped with an error" >> "$log"
    return 1
  fi
  if ! tail -n 1 "$log" | grep -Eq "^$figure = [0-9]+$" ||
     [ "$(grep -Ec "^$figure = " "$log")" -ne 1 ]; then
    echo "run_ctrl: $name did not end with a single $figure line" >> "$log"
    return 1
  fi
}

status=0
run pigra_ctrl_tb failures \
  rtl/pigra_ctrl.sv model/pigra_model.sv tb/pigra_ctrl_tb.sv || status=1
run pigra_ctrl_reset_tb reset_unknown \
  rtl/pigra_ctrl.sv tb/pigra_ctrl_reset_tb.sv || status=1

# ---- Report ----
# After any failed run the result lines are withheld, so that a broken run
# never reads as a count of zero.
for name in pigra_ctrl_tb pigra_ctrl_reset_tb; do
  if [ "$status" -eq 0 ]; then
    cat "$work/$name.log"
  else
    sed -E '/^(failures|reset_unknown) = /d' "$work/$name.log"
  fi
done
exit "$status"
