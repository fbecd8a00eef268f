#!/usr/bin/env bash
# Sign-off of every configuration
set -uo pipefail
cd "$(dirname "$0")/.."

status=0
for config in "$@"; do
  echo "signoff: running $config"
  signoff run "$config" -j "$(nproc)" | tee "build/$(basename "$config" .toml).signoff.log"
  verdict=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) status=1 ;;
  esac

  # Print each bench's minutes, for the CPU budget
  build/venv/bin/python scripts/bench_cpu.py "build/signoff/$(basename "$config" .toml)" || status=1
done

echo
echo "signoff/pending, every figure and part not met or not built yet:"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff: signoff/pending is missing" >&2; status=1; fi
exit $status
