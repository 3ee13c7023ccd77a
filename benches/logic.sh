#!/bin/bash
# Correction logic in Icarus: the random-code testbench, the reset test and the model-driven bench
set -u
cd "$(dirname "$0")/.."
out=build/logic
mkdir -p "$out"

run() {
  local name=$1
  shift
  iverilog -g2012 -o "$out/$name.vvp" rtl/betapipe_correct.sv "$@" "rtl/$name.sv" || { echo "$name: compile failed" >&2; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || { cat "$out/$name.log" >&2; echo "$name: simulation failed" >&2; exit 1; }
}

# Read one "name = N" line from a log, and fail if the bench never printed it.
figure() {
  local value
  value=$(sed -n "s/^$2 = \([0-9][0-9]*\)$/\1/p" "$out/$1.log" | tail -1)
  [ -n "$value" ] || { echo "$1: no $2 in its log" >&2; exit 1; }
  echo "$value"
}

run correct_tb
run reset_tb
run model_tb model/betapipe_model.sv

correct_checks=$(figure correct_tb checks) || exit 1
correct_failures=$(figure correct_tb failures) || exit 1
reset_failures=$(figure reset_tb failures) || exit 1
unknown=$(figure reset_tb unknown_outputs) || exit 1
model_checks=$(figure model_tb checks) || exit 1
model_failures=$(figure model_tb failures) || exit 1

echo "correct_checks = $correct_checks"
echo "correct_failures = $correct_failures"
echo "reset_failures = $reset_failures"
echo "model_checks = $model_checks"
echo "model_failures = $model_failures"
echo "failures = $((correct_failures + reset_failures + model_failures))"
echo "unknown_outputs = $unknown"
