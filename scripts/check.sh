#!/usr/bin/env bash
# cobtune test run
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
start=$(date +%s)
status=0

# Build the sequencer and the drawn blocks
echo "== building the sequencer and the drawn blocks"
make -s rtl layout extracted || exit 1

# Run the project's own tests
echo "== own tests"
python3 -m pytest -q tests || status=1

# Run the sign-off, whole, on each configuration
# The whole circuit starts first with the drawn blocks' short runs beside it. The comparator's three long
# trial runs start once the whole circuit has queued its retune runs, its last and longest, so that they
# fill the cores that its queue then leaves idle instead of delaying it.
folders=()
pids=()
logs=()
mkdir -p build
start_config() {
  local config=$1 name
  name=$(basename "$config" .toml)
  echo "== starting signoff run $config"
  signoff run "$config" > "build/signoff_$name.log" 2>&1 &
  pids+=($!)
  logs+=("build/signoff_$name.log")
  folders+=("build/signoff/$name")
}
late=signoff/comparator.toml
rm -rf build/signoff/cobtune
start_config signoff/cobtune.toml
whole=${pids[0]}
for config in signoff/*.toml; do
  [[ "$config" == *.limits.toml || "$config" == signoff/cobtune.toml || "$config" == "$late" ]] && continue
  start_config "$config"
done
while kill -0 "$whole" 2> /dev/null && [ ! -d build/signoff/cobtune/spec/retune ]; do
  sleep 5
done
start_config "$late"
for index in "${!pids[@]}"; do
  wait "${pids[$index]}" || status=1
  echo "== ${logs[$index]}"
  cat "${logs[$index]}"
done

# Show what is still open
echo "== open items (signoff/pending)"
cat signoff/pending

# Report the run times
echo "== run times"
python3 -m measure.runtimes "${folders[@]}" || status=1
echo "Whole test run took $(( $(date +%s) - start )) s"
exit $status
