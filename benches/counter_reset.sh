#!/usr/bin/env bash
# kf_counter reset test: the Icarus testbench, printing the reset row's unknown_bits
set -euo pipefail

out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
iverilog -g2012 -o "$out/counter_reset.vvp" rtl/kf_counter.sv benches/counter_reset_tb.sv
vvp -n "$out/counter_reset.vvp" | tee "$out/counter_reset.log"

# vvp exits 0 after $finish, so the figure line is what shows the test ran to its end
grep -Eq '^unknown_bits = [0-9]+$' "$out/counter_reset.log" || {
  echo "counter_reset: no unknown_bits line in the log" >&2
  exit 1
}
