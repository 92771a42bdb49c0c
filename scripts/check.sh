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
# The configurations run side by side, so that the drawn blocks' short runs fill the cores that the whole
# circuit's longest runs leave idle. Each log is shown once its run has ended.
folders=()
pids=()
logs=()
mkdir -p build
for config in signoff/*.toml; do
  [[ "$config" == *.limits.toml ]] && continue
  name=$(basename "$config" .toml)
  echo "== starting signoff run $config"
  signoff run "$config" > "build/signoff_$name.log" 2>&1 &
  pids+=($!)
  logs+=("build/signoff_$name.log")
  folders+=("build/signoff/$name")
done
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
