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

  if ! iverilog -g2012 -Wall -Wno-timescale $ICARUS_FLAGS -o "$image" "$@" > "$log" 2>&1; then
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
ICARUS_FLAGS=""
run pigra_ctrl_tb failures \
  rtl/pigra_ctrl.sv model/pigra_model.sv tb/pigra_ctrl_tb.sv || status=1
run pigra_ctrl_reset_tb reset_unknown \
  rtl/pigra_ctrl.sv tb/pigra_ctrl_reset_tb.sv || status=1

# ---- The same self-checking bench on the routed gates ----
# The stock flow's routed netlist from make netlists, on the kit's Verilog
# cell models. Icarus cannot read the cells' specify blocks, so they are left
# out and the run checks function, not delays.
gates="build/flow/results/ihp-sg13g2/pigra_ctrl/base/6_final.v"
cells="${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
if [ ! -f "$gates" ] || [ ! -f "$cells/sg13g2_stdcell.v" ]; then
  echo "run_ctrl: $gates or the kit's cell models are missing" > "$work/pigra_ctrl_gates_tb.log"
  status=1
else
  ICARUS_FLAGS="-gno-specify"
  run pigra_ctrl_gates_tb failures \
    "$gates" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" model/pigra_model.sv tb/pigra_ctrl_tb.sv || status=1
fi

# ---- Report ----
# After any failed run the result lines are withheld, so that a broken run
# never reads as a count of zero.
# The gate run's count is printed as gate_failures.
for name in pigra_ctrl_tb pigra_ctrl_reset_tb pigra_ctrl_gates_tb; do
  if [ "$status" -eq 0 ]; then
    if [ "$name" = pigra_ctrl_gates_tb ]; then
      grep -v "sorry: ifnone with an edge-sensitive path" "$work/$name.log" | sed -E 's/^failures = /gate_failures = /'
    else
      cat "$work/$name.log"
    fi
  else
    sed -E '/^(failures|reset_unknown) = /d' "$work/$name.log"
  fi
done
exit "$status"
