#!/usr/bin/env bash
# Sequencer logic bench and reset test
set -uo pipefail
folder="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$folder"

# Build both benches
echo "building logic_tb and logic_reset_tb"
iverilog -g2012 -Wall -o "$folder/logic_tb.vvp" rtl/cobtune_fsm.sv rtl/model/cobtune_model.sv rtl/model/logic_tb.sv || exit 1
iverilog -g2012 -Wall -o "$folder/logic_reset_tb.vvp" rtl/cobtune_fsm.sv rtl/model/logic_reset_tb.sv || exit 1

# Run the self-checking bench around the model
echo "running logic_tb"
vvp -n "$folder/logic_tb.vvp" > "$folder/logic_tb.log" 2>&1 || { tail -n 5 "$folder/logic_tb.log"; exit 1; }
grep "^FAIL" "$folder/logic_tb.log" | head -n 20
summary="$(tail -n 1 "$folder/logic_tb.log")"
if [[ ! "$summary" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
  echo "logic_tb printed no summary line"
  exit 1
fi
checks=$(( BASH_REMATCH[1] + BASH_REMATCH[2] ))
failures=${BASH_REMATCH[2]}

# Report the shortest retune slot
slot="$(grep -E "^slot_(min|move)_cycles = -?[0-9]+$" "$folder/logic_tb.log")"
if [[ $(wc -l <<< "$slot") -ne 2 ]]; then
  echo "logic_tb printed no shortest slot"
  exit 1
fi
echo "$slot"
echo "checks = $checks"
echo "failures = $failures"

# Run the reset test
echo "running logic_reset_tb"
vvp -n "$folder/logic_reset_tb.vvp" > "$folder/logic_reset_tb.log" 2>&1 || { tail -n 5 "$folder/logic_reset_tb.log"; exit 1; }
unknown="$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$folder/logic_reset_tb.log")"
if [[ -z "$unknown" ]]; then
  echo "logic_reset_tb printed no count of unknown outputs"
  exit 1
fi
echo "unknown_outputs = $unknown"
