#!/usr/bin/env bash
# Calibration sequencer test run

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/rtl"
mkdir -p "$build"

# Build the testbench
echo "building fsm_tb"
iverilog -g2012 -Wall -o "$build/fsm_tb.vvp" "$root/rtl/cobtune_fsm.sv" "$root/tests/fsm_tb.sv"

# Run it and keep the log
echo "running fsm_tb"
vvp -n "$build/fsm_tb.vvp" | tee "$build/fsm_tb.log"

# Judge the summary line
summary="$(tail -n 1 "$build/fsm_tb.log")"
if [[ ! "$summary" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  echo "fsm_tb printed no summary line"
  exit 1
fi
if (( BASH_REMATCH[2] != 0 || BASH_REMATCH[1] == 0 )); then
  echo "fsm_tb failed"
  exit 1
fi
echo "fsm_tb passed"
