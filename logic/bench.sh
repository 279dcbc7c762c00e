#!/usr/bin/env bash
# SA control benches in Icarus

set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Run one bench and keep its log
run() {
  local name=$1 figure=$2
  shift 2
  echo "compiling $name"
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$@"
  echo "running $name"
  if ! vvp -n "$work/$name.vvp" > "$work/$name.log"; then
    cat "$work/$name.log"
    echo "Error: $name stopped in vvp" >&2
    exit 1
  fi
  grep -v "^$figure = " "$work/$name.log" || true
  if ! grep -q "^$figure = [0-9][0-9]*$" "$work/$name.log"; then
    echo "Error: $name printed no $figure" >&2
    exit 1
  fi
}

# The bench's timescale carries into sa_ctrl, which has none of its own
run sa_ctrl_tb failures logic/sa_ctrl_tb.sv rtl/sa_ctrl.sv
run sa_ctrl_reset_tb unknown_outputs logic/sa_ctrl_reset_tb.sv rtl/sa_ctrl.sv

# Print the figures last
grep -h -e "^failures = " "$work/sa_ctrl_tb.log"
grep -h -e "^unknown_outputs = " "$work/sa_ctrl_reset_tb.log"
