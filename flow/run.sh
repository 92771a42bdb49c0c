#!/usr/bin/env bash
# Stock OpenROAD flow of the sequencer
set -uo pipefail
root="$(pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$work/results/sky130hd/cobtune_fsm/base"
mkdir -p "$work"

# Run the flow from synthesis to the final database
# The flow's make runs clear of any make that started this script, whose jobs flags it cannot take.
echo "running the OpenROAD flow in $work"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" COBTUNE_ROOT="$root" TMPDIR=/tmp \
    > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log"
  echo "the flow failed; see $work/flow.log"
  exit 1
fi

# Count the router's violations after its last pass
route_log="$work/logs/sky130hd/cobtune_fsm/base/5_2_route.log"
violations="$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" 2>/dev/null | tail -n 1)"
if [[ -z "$violations" ]]; then
  echo "no violation count in $route_log"
  exit 1
fi
echo "violations = $violations"

# Time the final database at each corner on its own
setup=""
hold=""
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95; do
  name="${corner%%:*}"
  RESULTS="$results" CORNER_LIB="$lib/sky130_fd_sc_hd__${corner#*:}.lib" COBTUNE_ROOT="$root" \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$name.log" 2>&1
  corner_setup="$(sed -n 's/^setup_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$work/slack_$name.log")"
  corner_hold="$(sed -n 's/^hold_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$work/slack_$name.log")"
  if [[ -z "$corner_setup" || -z "$corner_hold" ]]; then
    echo "no slack in $work/slack_$name.log"
    exit 1
  fi
  echo "setup_slack_${name}_ns = $corner_setup"
  echo "hold_slack_${name}_ns = $corner_hold"
  setup="$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")"
  hold="$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")"
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
