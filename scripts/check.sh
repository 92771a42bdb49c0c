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
folders=()
for config in signoff/*.toml; do
  [[ "$config" == *.limits.toml ]] && continue
  name=$(basename "$config" .toml)
  echo "== signoff run $config"
  signoff run "$config" || status=1
  folders+=("build/signoff/$name")
done

# Show what is still open
echo "== open items (signoff/pending)"
cat signoff/pending

# Report the run times
echo "== run times"
python3 -m measure.runtimes "${folders[@]}" || status=1
echo "Whole test run took $(( $(date +%s) - start )) s"
exit $status
