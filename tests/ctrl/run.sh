#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/ctrl"
mkdir -p "$out"
cd "$root"

# COMPILE
if ! iverilog -g2012 -Wall -o "$out/misdet_ctrl_tb.vvp" -s misdet_ctrl_tb \
    rtl/misdet_ctrl.sv tests/ctrl/misdet_ctrl_tb.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "controller testbench did not compile" >&2
  exit 1
fi

# RUN
vvp -n "$out/misdet_ctrl_tb.vvp" > "$out/misdet_ctrl_tb.log" 2>&1
status=$?
cat "$out/misdet_ctrl_tb.log"
if [ "$status" -ne 0 ]; then
  echo "controller testbench stopped with status $status" >&2
  exit 1
fi

# FIGURES
# A figure that is missing means the run ended early, which must fail.
for name in failures checks reset_unknowns; do
  if ! grep -Eq "^$name = [0-9]+$" "$out/misdet_ctrl_tb.log"; then
    echo "controller testbench printed no $name" >&2
    exit 1
  fi
done
