#!/usr/bin/env bash
# cobtune test run
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
start=$(date +%s)
status=0

# Build the sequencer and the drawn blocks, side by side
echo "== building the sequencer and the drawn blocks"
make -s -j 6 rtl layout extracted || exit 1

# Run the project's own tests
echo "== own tests"
python3 -m pytest -q tests || status=1

# Run the sign-off, whole, on each configuration
# The cores are shared out so that no run waits on an oversubscribed machine. The whole circuit's retune
# runs, its longest, start first on two cores a run (two decks each), beside the rest of the whole
# circuit on six. The drawn blocks' short configurations run one after another on one core, and the
# comparator's three trial runs and the three cold wake-ups start on the retune runs' cores once those end.
folders=()
pids=()
logs=()
mkdir -p build
start_config() {
  local config=$1 cores=$2 name
  name=$(basename "$config" .toml)
  echo "== starting signoff run $config on $cores cores"
  signoff run -j "$cores" "$config" > "build/signoff_$name.log" 2>&1 &
  pids+=($!)
  logs+=("build/signoff_$name.log")
  folders+=("build/signoff/$name")
}
blocks=(signoff/bias_driver.toml signoff/damping.toml signoff/integrator.toml signoff/ladder.toml signoff/transconductor.toml)
rm -rf build/signoff/cobtune build/signoff/retune build/signoff/cold
start_config signoff/retune.toml 2
retune=${pids[0]}
start_config signoff/cobtune.toml 6
(
  failed=0
  for config in "${blocks[@]}"; do
    echo "== starting signoff run $config on 1 core"
    signoff run -j 1 "$config" > "build/signoff_$(basename "$config" .toml).log" 2>&1 || failed=1
  done
  exit $failed
) &
chain=$!
for config in "${blocks[@]}"; do
  logs+=("build/signoff_$(basename "$config" .toml).log")
  folders+=("build/signoff/$(basename "$config" .toml)")
done
while kill -0 "$retune" 2> /dev/null; do
  sleep 5
done
start_config signoff/comparator.toml 3
start_config signoff/cold.toml 2
for pid in "${pids[@]}" "$chain"; do
  wait "$pid" || status=1
done
configs=$(ls signoff/*.toml | grep -vc 'limits\.toml$\|circuit\.toml$')
if [ "${#logs[@]}" -ne "$configs" ]; then
  echo "the test run started ${#logs[@]} configurations of $configs"
  status=1
fi
for log in "${logs[@]}"; do
  echo "== $log"
  cat "$log" || status=1
done

# Show what is still open
echo "== open items (signoff/pending)"
cat signoff/pending

# Report the run times
echo "== run times"
python3 -m measure.runtimes "${folders[@]}" || status=1
echo "Whole test run took $(( $(date +%s) - start )) s"
exit $status
