#!/usr/bin/env bash
# cobtune crossings sweep
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
out=build/crossings
mkdir -p "$out"
status=0

# Run each bench once at each crossing
for corner in ff_cold ff_hot_low tt_rc_high tt_rc_low; do
  for bench in transconductor bias ladder stability calibrated; do
    echo "== $bench at $corner"
    if ! signoff sim benches/crossings.toml "$bench" --corner "$corner" --samples 0 > "$out/$bench.$corner.txt" 2>&1; then
      status=1
    fi
    head -n 1 "$out/$bench.$corner.txt"
  done
done
exit $status
